# ------------------------------------------------------------------------------
# pterfr_1.tcl             pterfr_1 layout, placed shape by shape
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes pterfr_1.mag.
# Every coordinate is in um on the 5 nm grid, cell origin at the lower left.

source [file join [file dirname [info script]] .. .. layout row.tcl]

row::start pterfr_1 14

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

row::frame

# ------------------------------------------------------------------------------
# Diffusion
# ------------------------------------------------------------------------------

# NMOS strips: the first inverter at W 0.15 between contact heads kept 0.07
# clear of its gate, the second inverter and the NOR pull-downs at W 0.30, and
# the sense pull-downs at W 0.15
row::rect ndiff  0.79 0.48 1.09 0.78
row::rect ndiff  1.09 0.48 1.36 0.63
row::rect ndiff  1.36 0.48 2.17 0.78
row::rect ndiff  2.38 0.48 2.68 0.78
row::rect ndiff  2.68 0.48 2.95 0.63
row::rect ndiff  2.95 0.48 3.25 0.78
row::rect ndiff  3.25 0.48 3.52 0.63
row::rect ndiff  3.52 0.48 3.82 0.78
row::rect ndiff  4.03 0.48 6.37 0.78

# PMOS strips: the reset device at W 0.80, the inverters and NOR stacks at
# W 0.30, and the cross-coupled pair at W 0.15. The reset diffusion keeps its
# full height 0.23 past the gate (Act.c) and stops 0.07 short of the D gate.
row::rect pdiff  0.12 2.06 1.06 2.86
row::rect pdiff  1.06 2.06 2.17 2.36
row::rect pdiff  2.38 2.06 2.68 2.36
row::rect pdiff  2.68 2.06 2.95 2.21
row::rect pdiff  2.95 2.06 3.25 2.36
row::rect pdiff  3.25 2.06 3.52 2.21
row::rect pdiff  3.52 2.06 3.82 2.36
row::rect pdiff  4.03 2.06 6.60 2.36

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------

# RESET_B rises from its pad between the strips. The outer PMOS gates keep
# 0.68 from the cell sides, because the 0.30 pSD collar that Magic draws
# around a PMOS gate would otherwise leave a notch under 0.31 against a kit
# neighbour (pSD.b). The D column steps 0.03 left below the PMOS strip, so
# that its narrow NMOS keeps 0.14 to both contact heads within 14 sites.
row::rect poly   0.68 1.00 0.81 3.04
row::rect poly   1.16 0.30 1.29 1.60
row::rect poly   1.19 1.47 1.32 3.10
row::rect poly   1.70 0.30 1.83 2.54

# sense pull-down gates, D_b and D_p, fed by poly lanes from the inverters
row::rect poly   2.75 0.30 2.88 1.135
row::rect poly   1.70 1.005 2.88 1.135
row::rect poly   3.32 0.30 3.45 1.53
row::rect poly   2.01 1.40 3.45 1.53

# cross-coupled pair gates: Y on the left device, X on the right
row::rect poly   2.75 1.88 2.88 3.07
row::rect poly   3.32 1.88 3.45 3.41

# NOR gates: X, Q, Q_N, Y; Y reaches its column on a poly lane over the top
row::rect poly   4.37 0.30 4.50 3.41
row::rect poly   4.88 0.30 5.01 2.54
row::rect poly   5.39 0.30 5.52 2.54
row::rect poly   5.90 0.30 6.03 2.985
row::rect poly   4.98 2.855 6.03 2.985

# ------------------------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------------------------

foreach x {0.86 1.43 1.94 2.45 3.02 3.59 4.10 4.61 5.12 5.63 6.14} {
    row::rect ndc $x 0.55 [expr {$x + 0.16}] 0.71
}
foreach x {0.41 0.92 1.43 1.94 2.45 3.02 3.59 4.10 5.12 6.14} {
    row::rect pdc $x 2.13 [expr {$x + 0.16}] 2.29
}
row::rect pdc    0.41 2.55 0.57 2.71

# ------------------------------------------------------------------------------
# Poly contacts
# ------------------------------------------------------------------------------

# RESET_B pin
row::polycontact 0.50 1.07
# D pin, raised to clear the reset diffusion
row::polycontact 1.09 3.00
# D_b onto its gate column and lane
row::polycontact 1.57 0.99
# D_p onto its lane
row::polycontact 2.08 1.385
# cross-coupled gates
row::polycontact 2.84 2.84
row::polycontact 3.32 3.18
# NOR inputs: X, Q, Q_N, and Y onto its lane
row::polycontact 4.24 3.18
row::polycontact 4.98 1.52
row::polycontact 5.26 0.99
row::polycontact 4.75 2.84

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

# VSS and VDD straps
foreach x {1.43 3.02 4.10 5.12 6.14} {
    row::rect m1 $x 0.00 [expr {$x + 0.16}] 0.76
}
foreach x {0.41 1.43 5.12} {
    row::rect m1 $x 2.08 [expr {$x + 0.16}] 3.56
}

# RESET_B
row::rect m1     0.45 0.50 0.66 1.28

# D_b
row::rect m1     0.86 0.50 1.08 2.34
row::rect m1     0.86 0.99 1.73 1.15
row::rect m1     1.57 0.94 1.73 1.20

# D_p
row::rect m1     1.94 0.50 2.10 2.34
row::rect m1     1.94 1.335 2.24 1.595

# D
row::rect m1     1.04 2.52 1.25 3.38

# X
row::rect m1     2.45 0.50 2.61 3.34
row::rect m1     2.45 3.18 4.45 3.34

# Y
row::rect m1     3.59 0.50 3.75 3.00
row::rect m1     2.79 2.84 4.91 3.00
row::rect m1     4.75 2.79 4.91 3.05

# PC down to its via
row::rect m1     2.995 1.745 3.205 2.34

# Q_N
row::rect m1     4.05 0.99 4.26 2.34
row::rect m1     4.05 0.99 5.42 1.15
row::rect m1     4.61 0.50 4.77 1.15
row::rect m1     5.26 0.94 5.42 1.20

# Q
row::rect m1     5.63 0.50 5.84 1.68
row::rect m1     4.98 1.52 6.30 1.68
row::rect m1     4.98 1.47 5.14 1.73
row::rect m1     6.14 1.52 6.30 2.34

# ------------------------------------------------------------------------------
# PC via onto the track
# ------------------------------------------------------------------------------

row::rect via1   3.00 1.79 3.20 1.99

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

row::pin D       m1  1.04 2.52 1.25 3.38  input  signal
row::pin RESET_B m1  0.45 0.50 0.66 1.28  input  signal
row::pctrack
row::pin Q       m1  5.63 0.50 5.84 1.68  output signal
row::pin Q_N     m1  4.05 0.99 4.26 2.34  output signal
row::rails

row::finish
