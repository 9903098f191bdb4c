# ==============================================================================
# stack.toml             Fit and held-out values of the fitted M2 stack
# ==============================================================================
# Every value is named by its table and spacing in the flow's
# platforms/asap7/rcx_patterns.rules and read where that file lies, so no
# number of the kit stands here. This file was committed before the fit ran
# any solve and is not changed after it.

[rules]
kit                = "asap7"
sha256             = "32a117e5e866d3de1406e8f18d65b6f1857781f156638941a4769e25ef5252cc"
metal              = 2

# ------------------------------------------------------------------------------
# Line
# ------------------------------------------------------------------------------
# The rules' spacing is the edge gap of the drawn lines. A 13 nm line keeps
# the centre of its 18 nm drawing, so its edge gap is the spacing plus 5 nm.
[stack]
thickness          = 0.036              # um, M1 and M2 of the .sp wire resistors
widths             = [0.018, 0.013]     # um, drawn and extracted
drawn_width        = 0.018              # um, sets the centres at every width

[judge]
bound_pct          = 5.0                # every held-out value against its row
least_permittivity = 1.0                # a fitted permittivity below it fails

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
# coupling: to one neighbour, middle of three lines at the spacing
# total:    C_ii of the middle of three lines, two couplings and two ground terms
# isolated: a line without neighbours, the ground term of the last row on both
#           sides, as OpenRCX extracts it
[[fit]]
name               = "plane_coupling"
table              = "OVER 1"
quantity           = "coupling"
spacing            = 0.018
sets               = ["permittivity", "m1_gap"]

[[fit]]
name               = "plane_isolated"
table              = "OVER 1"
quantity           = "isolated"
sets               = ["permittivity", "m1_gap"]

[[fit]]
name               = "substrate_isolated"
table              = "OVER 0"
quantity           = "isolated"
sets               = ["substrate_height"]

# ------------------------------------------------------------------------------
# Held out
# ------------------------------------------------------------------------------
# Every spacing of the table from the first one named up to the switch, the
# least spacing whose coupling is folded into the ground term.
[[held_out]]
name               = "plane"
table              = "OVER 1"
quantities         = ["coupling", "total"]
spacings           = [0.036, 0.045, 0.054, 0.063, 0.072]

[[held_out]]
name               = "substrate"
table              = "OVER 0"
quantities         = ["coupling", "total"]
spacings           = [0.018, 0.036, 0.045, 0.054, 0.063, 0.072, 0.081, 0.09, 0.108]

# ------------------------------------------------------------------------------
# Not used
# ------------------------------------------------------------------------------
[[excluded]]
tables             = ["UNDER 3", "UNDER 4", "UNDER 5", "UNDER 6", "UNDER 7", "UNDER 8",
                      "UNDER 9", "UNDER 10", "OVER 1 UNDER 3", "OVER 1 UNDER 4",
                      "OVER 1 UNDER 5", "OVER 1 UNDER 6", "OVER 1 UNDER 7",
                      "OVER 1 UNDER 8", "OVER 1 UNDER 9", "OVER 1 UNDER 10"]
reason             = """These families break monotonicity. M2 under M3 at 18 nm gives a C_ii \
of 277 aF/um against 298 under M4, although a nearer plane can only raise it."""

[[excluded]]
tables             = ["OVER 1", "OVER 0"]
rows               = "from the switch on"
reason             = """The coupling of these rows is 0 and the ground term holds it, so they \
give no coupling, and their C_ii is no three-line figure (OVER 1 reads 113 aF/um at 72 nm \
and 133 aF/um at the switch, 81 nm). The last row of each table stays in use as the \
isolated line, which is how OpenRCX extracts a line without neighbours."""

[[excluded]]
tables             = ["OVER 1"]
rows               = "C_ii at 0.018"
reason             = """Its coupling is a fit value, so it is neither fitted nor held out."""

[[excluded]]
tables             = ["DIAGUNDER 3", "DIAGUNDER 4", "DIAGUNDER 5", "DIAGUNDER 6",
                      "DIAGUNDER 7", "DIAGUNDER 8", "DIAGUNDER 9", "DIAGUNDER 10",
                      "RESOVER 0", "RESOVER 1"]
reason             = """They hold no coupling of lines on one layer (diagonal terms to a \
layer above, and resistance)."""
