# ------------------------------------------------------------------------------
# energy_repeat.toml  Positive energy-form elements for make energy-repeat
# ------------------------------------------------------------------------------
# The energy form reads these off-diagonals positive above the sign check's
# resolution while the AC form reads them zero or negative. An element is
# given by its row port and its column port.

[[case]]
corner  = "ff"
cell    = "DLLx2_ASAP7_75t_R"
state   = "CLK0_D0_IQ0"
element = ["D", "Q"]

[[case]]
corner  = "ss"
cell    = "DLLx2_ASAP7_75t_R"
state   = "CLK0_D0_IQ0"
element = ["D", "Q"]

[[case]]
corner  = "tt"
cell    = "DLLx2_ASAP7_75t_R"
state   = "CLK0_D0_IQ0"
element = ["D", "Q"]

[[case]]
corner  = "ss"
cell    = "ICGx3_ASAP7_75t_R"
state   = "ENA0_SE0_CLK0_IQ0"
element = ["CLK", "GCLK"]

[[case]]
corner  = "ff"
cell    = "DFFASRHQNx1_ASAP7_75t_SL"
state   = "CLK0_D0_RESETN0_SETN0_IQN0"
element = ["RESETN", "QN"]

[[case]]
corner  = "ff"
cell    = "DHLx1_ASAP7_75t_SL"
state   = "CLK0_D0_IQ0"
element = ["D", "Q"]

[[case]]
corner  = "ss"
cell    = "DHLx1_ASAP7_75t_SL"
state   = "CLK0_D0_IQ0"
element = ["D", "Q"]

[[case]]
corner  = "ss"
cell    = "SDFHx2_ASAP7_75t_L"
state   = "CLK0_SE0_D0_SI0_IQN0"
element = ["D", "SI"]
