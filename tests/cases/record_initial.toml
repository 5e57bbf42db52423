# Test input for tests/test_varbank.py, the initial sizing record in the sized format, kept as a fixed case.
# ----------------------------------------------------------------------------
# varbank.toml : sizing record of the varactor banks
# ----------------------------------------------------------------------------

status = "initial"

[unit]
finger_width = 2.0                                          # um

[lin]
arrangement = "A"
units       = ["U1", "U2", "U3", "U4", "U5", "U6"]
fingers     = [18, 18, 18, 18, 18, 18]                      # per unit, drawn as two halves
lengths     = [0.22, 0.22, 0.22, 0.22, 0.22, 0.22]          # um
taps        = [0.0, 0.072, 0.144, 0.216, 0.288, 0.36]       # V, body of each unit

[rival]
arrangement = "O"
units       = ["U1", "U2", "U3", "U4", "U5", "U6"]
fingers     = [18, 18, 18, 18, 18, 18]
lengths     = [0.22, 0.22, 0.22, 0.22, 0.22, 0.22]
taps        = [0.0, 0.12, 0.24, 0.36, 0.48, 0.6]            # V, source and drain of each unit
bodies      = [0.0, 0.12, 0.24, 0.36, 0.48, 0.6]            # V, body of each unit
coupling    = [[27.0, 27.0], [27.0, 27.0], [27.0, 27.0],
               [27.0, 27.0], [27.0, 27.0], [27.0, 27.0]]    # um, cap_cmim of each unit
feed        = {segments = 10, width = 0.5, length = 20.0}   # rppd string to each source-drain and body

[ladder]
rail           = 1.2                                        # V
segments       = 50
segment_width  = 0.5                                        # um
segment_length = 3.4                                        # um

[pair]
units   = ["A", "B"]
fingers = 18
length  = 0.22                                              # um
