* offset_unit : one offset-biased unit with its feeds and island wells
* ----------------------------------------------------------------------------

.subckt offset_unit tank tune tap vdd
xcoupler tank s cap_cmim w=25.3u l=25.3u
xfinger_1 s tune s b sg13_lv_nmos w=2u l=0.22u ng=1 rfmode=1
xfinger_2 s tune s b sg13_lv_nmos w=2u l=0.22u ng=1 rfmode=1
xfinger_3 s tune s b sg13_lv_nmos w=2u l=0.22u ng=1 rfmode=1
xfinger_4 s tune s b sg13_lv_nmos w=2u l=0.22u ng=1 rfmode=1
xfinger_5 s tune s b sg13_lv_nmos w=2u l=0.22u ng=1 rfmode=1
xfinger_6 s tune s b sg13_lv_nmos w=2u l=0.22u ng=1 rfmode=1
xfinger_7 s tune s b sg13_lv_nmos w=2u l=0.22u ng=1 rfmode=1
xfinger_8 s tune s b sg13_lv_nmos w=2u l=0.22u ng=1 rfmode=1
xfeed_s_1 feed_s_1 tap 0 rppd w=0.5u l=20u b=0
xfeed_s_2 feed_s_2 feed_s_1 0 rppd w=0.5u l=20u b=0
xfeed_s_3 feed_s_3 feed_s_2 0 rppd w=0.5u l=20u b=0
xfeed_s_4 feed_s_4 feed_s_3 0 rppd w=0.5u l=20u b=0
xfeed_s_5 feed_s_5 feed_s_4 0 rppd w=0.5u l=20u b=0
xfeed_s_6 feed_s_6 feed_s_5 0 rppd w=0.5u l=20u b=0
xfeed_s_7 feed_s_7 feed_s_6 0 rppd w=0.5u l=20u b=0
xfeed_s_8 feed_s_8 feed_s_7 0 rppd w=0.5u l=20u b=0
xfeed_s_9 feed_s_9 feed_s_8 0 rppd w=0.5u l=20u b=0
xfeed_s_10 s feed_s_9 0 rppd w=0.5u l=20u b=0
xfeed_b_1 feed_b_1 tap 0 rppd w=0.5u l=20u b=0
xfeed_b_2 feed_b_2 feed_b_1 0 rppd w=0.5u l=20u b=0
xfeed_b_3 feed_b_3 feed_b_2 0 rppd w=0.5u l=20u b=0
xfeed_b_4 feed_b_4 feed_b_3 0 rppd w=0.5u l=20u b=0
xfeed_b_5 feed_b_5 feed_b_4 0 rppd w=0.5u l=20u b=0
xfeed_b_6 feed_b_6 feed_b_5 0 rppd w=0.5u l=20u b=0
xfeed_b_7 feed_b_7 feed_b_6 0 rppd w=0.5u l=20u b=0
xfeed_b_8 feed_b_8 feed_b_7 0 rppd w=0.5u l=20u b=0
xfeed_b_9 feed_b_9 feed_b_8 0 rppd w=0.5u l=20u b=0
xfeed_b_10 b feed_b_9 0 rppd w=0.5u l=20u b=0
xwell_1 b vdd dpwdnw aw=50.286p pw=29.92u
xwell_2 b vdd dpwdnw aw=50.286p pw=29.92u
.ends offset_unit
