# ------------------------------------------------------------------------------
# nterf_1.tcl              nterf_1 layout, placed shape by shape
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes nterf_1.mag.
# Every coordinate is in um on the 5 nm grid, cell origin at the lower left.

source [file join [file dirname [info script]] .. .. layout row.tcl]

# Sense device widths. The diffusion, the n-well step below the pull-ups and
# the foot of the D_b gate follow them. The poly around them leaves room for
# pull-ups up to 0.80 and for the pair up to 0.30.
set pull_up_x  0.80
set pull_up_y  0.80
set pair_x     0.15
set pair_y     0.15

# A pull-up grows upwards to 2.48, where its gate end cap reaches the D_b
# lane, and then downwards over a step in the n-well towards the D_p lane.
set pull_up_x_bottom [format %.3f [expr {min(2.06, 2.48 - $pull_up_x)}]]
set pull_up_y_bottom [format %.3f [expr {min(2.06, 2.48 - $pull_up_y)}]]
set pull_up_x_top    [format %.3f [expr {$pull_up_x_bottom + $pull_up_x}]]
set pull_up_y_top    [format %.3f [expr {$pull_up_y_bottom + $pull_up_y}]]
set pull_up_bottom   [format %.3f [expr {min($pull_up_x_bottom, $pull_up_y_bottom)}]]
set well_bottom      [format %.3f [expr {$pull_up_bottom - 0.31}]]
set gate_y_bottom    [format %.3f [expr {$pull_up_y_bottom - 0.18}]]
set pair_x_top       [format %.3f [expr {0.48 + $pair_x}]]
set pair_y_top       [format %.3f [expr {0.48 + $pair_y}]]

# A pull-up wider than its contact heads takes them along, because the
# diffusion must reach 0.23 past the gate over the whole width (Act.c).
set head_x_top    [format %.3f [expr {max(2.36, $pull_up_x_top)}]]
set head_vdd_top  [format %.3f [expr {max(2.46, $pull_up_x_top, $pull_up_y_top)}]]
set head_y_top    [format %.3f [expr {max(2.36, $pull_up_y_top)}]]

row::start nterf_1 14

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

row::frame

# The step keeps 0.31 of n-well around the pull-ups (NW.c)
row::rect nwell  1.56 $well_bottom 3.62 1.80

# ------------------------------------------------------------------------------
# Diffusion
# ------------------------------------------------------------------------------

# NMOS strips: inverters, the cross-coupled pair between its contact heads,
# and the NAND stacks
row::rect ndiff  0.34 0.48 1.66 0.78
row::rect ndiff  1.87 0.48 2.17 0.78
row::rect ndiff  2.17 0.48 2.44 $pair_x_top
row::rect ndiff  2.44 0.48 2.74 0.78
row::rect ndiff  2.74 0.48 3.01 $pair_y_top
row::rect ndiff  3.01 0.48 3.31 0.78
row::rect ndiff  4.00 0.48 6.34 0.78

# PMOS strips: inverters, the pull-ups between their contact heads, and the
# NAND pull-ups; the VDD head is taller so that its contact clears the PC via
row::rect pdiff  0.12 2.06 1.66 2.36
row::rect pdiff  1.87 $pull_up_x_bottom 2.17 $head_x_top
row::rect pdiff  2.17 $pull_up_x_bottom 2.44 $pull_up_x_top
row::rect pdiff  2.44 $pull_up_bottom 2.74 $head_vdd_top
row::rect pdiff  2.74 $pull_up_y_bottom 3.01 $pull_up_y_top
row::rect pdiff  3.01 $pull_up_y_bottom 3.31 $head_y_top
row::rect pdiff  4.00 2.06 6.60 2.36

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------

# D, then D_b, full columns through both strips; D_b climbs to its lane
row::rect poly   0.68 0.30 0.81 3.10
row::rect poly   1.19 0.30 1.32 2.97

# pull-up gates: D_p from a lane between the strips, D_b from a lane over the
# D_p gate
row::rect poly   2.24 1.47 2.37 2.66
row::rect poly   1.50 1.47 2.37 1.60
row::rect poly   2.81 $gate_y_bottom 2.94 2.97
row::rect poly   1.19 2.84 2.94 2.97

# cross-coupled pair: Y on the left device, on a lane that runs on to the
# NAND's Y gate; X on the right device, on a lane to the X riser
row::rect poly   2.24 0.30 2.37 1.29
row::rect poly   2.24 1.16 4.47 1.29
row::rect poly   2.81 0.30 2.94 0.98
row::rect poly   2.81 0.85 3.80 0.98

# X over the top, from the X column across the VDD riser to the NAND's X gate
row::rect poly   1.87 3.15 6.00 3.28

# NAND gates: Y, Q, Q_N, X
row::rect poly   4.34 0.30 4.47 2.54
row::rect poly   4.85 0.30 4.98 2.54
row::rect poly   5.36 0.30 5.49 2.54
row::rect poly   5.87 0.30 6.00 3.28

# ------------------------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------------------------

foreach x {0.41 0.92 1.43 1.94 2.51 3.08 4.07 5.09 6.11} {
    row::rect ndc $x 0.55 [expr {$x + 0.16}] 0.71
}
foreach x {0.41 0.92 1.43 1.94 3.08 4.07 4.58 5.09 5.60 6.11} {
    row::rect pdc $x 2.13 [expr {$x + 0.16}] 2.29
}
row::rect pdc    2.51 2.23 2.67 2.39

# ------------------------------------------------------------------------------
# Poly contacts
# ------------------------------------------------------------------------------

# D pin, offset towards the free column on its left
row::polycontact 0.55 2.87
# D_b onto its gate column
row::polycontact 1.06 0.99
# D_p onto its lane
row::polycontact 1.57 1.47
# Y onto the pair's lane, offset to clear the foot of the D_b gate
row::polycontact 3.19 1.23
# X: over-the-top lane at both ends of the X riser, and the pair's lane
row::polycontact 1.94 3.22
row::polycontact 3.57 3.17
row::polycontact 3.57 0.75
# NAND inputs: Q, Q_N
row::polycontact 4.95 0.99
row::polycontact 5.23 1.52

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

# VSS and VDD straps
foreach x {0.92 5.09} {
    row::rect m1 $x 0.00 [expr {$x + 0.16}] 0.76
}
foreach x {0.92 4.07 5.09 6.11} {
    row::rect m1 $x 2.08 [expr {$x + 0.16}] 3.56
}
row::rect m1     2.46 2.23 2.72 3.56

# D_b
row::rect m1     0.41 0.50 0.57 2.34
row::rect m1     0.41 0.99 1.22 1.15
row::rect m1     1.06 0.94 1.22 1.20

# D_p
row::rect m1     1.43 0.50 1.59 2.34
row::rect m1     1.43 1.42 1.73 1.68

# D
row::rect m1     0.50 2.52 0.71 3.38

# X; the contact at the top is enclosed sideways to keep clear of the rail
row::rect m1     1.94 0.50 2.10 3.38
row::rect m1     1.89 3.22 2.15 3.38
row::rect m1     3.57 0.70 3.73 3.38

# Y
row::rect m1     3.08 0.50 3.24 2.34
row::rect m1     3.08 1.18 3.35 1.44

# PC up to its via
row::rect m1     2.485 0.50 2.695 2.005

# Q_N
row::rect m1     4.07 0.50 4.28 1.68
row::rect m1     4.07 1.52 5.39 1.68
row::rect m1     4.58 1.52 4.74 2.34
row::rect m1     5.23 1.47 5.39 1.73

# Q
row::rect m1     6.11 0.50 6.32 1.15
row::rect m1     4.95 0.99 6.32 1.15
row::rect m1     4.95 0.94 5.11 1.20
row::rect m1     5.60 0.99 5.76 2.34

# ------------------------------------------------------------------------------
# PC via onto the track
# ------------------------------------------------------------------------------

row::rect via1   2.49 1.76 2.69 1.96

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

row::pin D   m1  0.50 2.52 0.71 3.38  input  signal
row::pctrack
row::pin Q   m1  6.11 0.50 6.32 1.15  output signal
row::pin Q_N m1  4.07 0.50 4.28 1.68  output signal
row::rails

row::finish
