# ------------------------------------------------------------------------------
# pterf_2.tcl              pterf_2 layout, placed shape by shape
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes pterf_2.mag.
# Every coordinate is in um on the 5 nm grid, cell origin at the lower left.
# The core is pterf_1's, its outputs now the inner nodes LATCH and LATCH_N;
# right of the NOR's VDD strap it is rewired to reach the output inverters.

source [file join [file dirname [info script]] .. .. layout row.tcl]

row::start pterf_2 16

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

row::frame

# ------------------------------------------------------------------------------
# Diffusion
# ------------------------------------------------------------------------------

# NMOS strips: inverters and NOR pull-downs at W 0.30, the sense pull-downs
# at W 0.15 with contact heads kept 0.07 clear of the gate poly
row::rect ndiff  0.34 0.48 1.66 0.78
row::rect ndiff  1.87 0.48 2.17 0.78
row::rect ndiff  2.17 0.48 2.44 0.63
row::rect ndiff  2.44 0.48 2.74 0.78
row::rect ndiff  2.74 0.48 3.01 0.63
row::rect ndiff  3.01 0.48 3.31 0.78
row::rect ndiff  3.52 0.48 5.86 0.78

# PMOS strips: inverters and NOR stacks at W 0.30, the cross-coupled pair at
# W 0.15 with contact heads kept 0.07 clear of the gate poly
row::rect pdiff  0.12 2.06 1.66 2.36
row::rect pdiff  1.87 2.06 2.17 2.36
row::rect pdiff  2.17 2.06 2.44 2.21
row::rect pdiff  2.44 2.06 2.74 2.36
row::rect pdiff  2.74 2.06 3.01 2.21
row::rect pdiff  3.01 2.06 3.31 2.36
row::rect pdiff  3.52 2.06 5.81 2.36

# Output inverters, NMOS at W 0.60 and PMOS at W 0.80, sharing their supply
# contacts. Their PMOS sits 0.05 left of their NMOS, so that the right PMOS
# gate keeps 0.68 from the side against the pSD notch (pSD.b) that pterfr_1
# met; the NOR's last PMOS contact moves left with it. The PMOS strip runs on
# to 0.12 from the right side, so that its pSD reaches the side.
row::rect ndiff  6.07 0.48 7.39 1.08
row::rect pdiff  6.02 2.06 7.56 2.86

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------

# D, then D_b, full columns through both strips
row::rect poly   0.68 0.30 0.81 3.10
row::rect poly   1.19 0.30 1.32 2.54

# sense pull-down gates, D_b and D_p, fed by poly lanes from the inverters
row::rect poly   2.24 0.30 2.37 1.135
row::rect poly   1.19 1.005 2.37 1.135
row::rect poly   2.81 0.30 2.94 1.53
row::rect poly   1.50 1.40 2.94 1.53

# cross-coupled pair gates: Y on the left device, X on the right
row::rect poly   2.24 1.88 2.37 3.07
row::rect poly   2.81 1.88 2.94 3.41

# NOR gates: X, LATCH, LATCH_N, Y; Y reaches its column on a poly lane over
# the top and steps 0.05 left above the NMOS strip
row::rect poly   3.86 0.30 3.99 3.41
row::rect poly   4.37 0.30 4.50 2.54
row::rect poly   4.88 0.30 5.01 2.54
row::rect poly   5.39 0.30 5.52 1.17
row::rect poly   5.34 0.97 5.47 2.985
row::rect poly   4.47 2.855 5.47 2.985

# Output gates, stepped like Y: LATCH on a lane between the strips, LATCH_N
# on a lane over the top that clears the left gate's end by 0.18
row::rect poly   6.41 0.30 6.54 1.60
row::rect poly   6.36 1.40 6.49 3.04
row::rect poly   5.95 1.42 6.36 1.55
row::rect poly   6.92 0.30 7.05 1.60
row::rect poly   6.87 1.40 7.00 3.35
row::rect poly   6.13 3.22 7.00 3.35

# ------------------------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------------------------

foreach x {0.41 0.92 1.43 1.94 2.51 3.08 3.59 4.10 4.61 5.12 5.63} {
    row::rect ndc $x 0.55 [expr {$x + 0.16}] 0.71
}
foreach x {0.41 0.92 1.43 1.94 2.51 3.08 3.59 4.61 5.58} {
    row::rect pdc $x 2.13 [expr {$x + 0.16}] 2.29
}

# output inverters: one cut a side on the NMOS, two on the PMOS
foreach x {6.14 6.65 7.16} {
    row::rect ndc $x 0.55 [expr {$x + 0.16}] 0.71
}
foreach x {6.09 6.60 7.11} {
    row::rect pdc $x 2.13 [expr {$x + 0.16}] 2.29
    row::rect pdc $x 2.63 [expr {$x + 0.16}] 2.79
}

# ------------------------------------------------------------------------------
# Poly contacts
# ------------------------------------------------------------------------------

# D pin, offset towards the free column on its left
row::polycontact 0.55 2.87
# D_b onto its gate column and lane
row::polycontact 1.06 0.99
# D_p onto its lane
row::polycontact 1.57 1.385
# cross-coupled gates
row::polycontact 2.33 2.84
row::polycontact 2.81 3.18
# NOR inputs: X, LATCH, LATCH_N, and Y onto its lane
row::polycontact 3.73 3.18
row::polycontact 4.29 1.42
row::polycontact 4.75 0.99
row::polycontact 4.24 2.84

# LATCH_N again, above the LATCH lane; its cut keeps 0.14 from the PMOS strip
row::polycontact 4.93 1.76

# output inputs: LATCH, and LATCH_N onto the top lane
row::polycontact 5.72 1.42
row::polycontact 5.90 3.18

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

# VSS and VDD straps
foreach x {0.92 2.51 3.59 4.61 5.63 6.65} {
    row::rect m1 $x 0.00 [expr {$x + 0.16}] 0.76
}
foreach x {0.92 4.61 6.60} {
    row::rect m1 $x 2.08 [expr {$x + 0.16}] 3.56
}

# D_b
row::rect m1     0.41 0.50 0.57 2.34
row::rect m1     0.41 0.99 1.22 1.15
row::rect m1     1.06 0.94 1.22 1.20

# D_p
row::rect m1     1.43 0.50 1.59 2.34
row::rect m1     1.43 1.335 1.73 1.595

# D
row::rect m1     0.50 2.52 0.71 3.38

# X
row::rect m1     1.94 0.50 2.10 3.34
row::rect m1     1.94 3.18 3.94 3.34

# Y
row::rect m1     3.08 0.50 3.24 3.00
row::rect m1     2.28 2.84 4.40 3.00
row::rect m1     4.24 2.79 4.40 3.05

# PC down to its via
row::rect m1     2.485 1.745 2.695 2.34

# LATCH_N, up past the VDD strap to the top lane. The cut above the LATCH
# lane has its end caps on the sides and clears the VDD strap only at the
# corner. The rise and the top run keep 0.22 from the strap and the rail,
# because both run over 1 um alongside (M1.e).
row::rect m1     3.54 0.99 3.75 2.34
row::rect m1     3.54 0.99 4.91 1.15
row::rect m1     4.10 0.50 4.26 1.15
row::rect m1     4.75 0.94 4.91 1.20
row::rect m1     4.88 1.76 5.14 1.92
row::rect m1     4.99 1.76 5.15 3.34
row::rect m1     4.99 3.18 6.11 3.34

# LATCH
row::rect m1     5.12 0.50 5.33 1.58
row::rect m1     4.24 1.42 5.88 1.58
row::rect m1     5.58 1.42 5.74 2.34
row::rect m1     5.72 1.37 5.88 1.63

# Q_N and Q
row::rect m1     6.09 0.50 6.30 2.84
row::rect m1     7.11 0.50 7.32 2.84

# ------------------------------------------------------------------------------
# PC via onto the track
# ------------------------------------------------------------------------------

row::rect via1   2.49 1.79 2.69 1.99

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

row::pin D   m1  0.50 2.52 0.71 3.38  input  signal
row::pctrack
row::pin Q   m1  7.11 0.50 7.32 2.84  output signal
row::pin Q_N m1  6.09 0.50 6.30 2.84  output signal
row::rails

row::finish
