# ------------------------------------------------------------------------------
# pterf_1.tcl              pterf_1 layout, placed shape by shape
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes pterf_1.mag.
# Every coordinate is in um on the 5 nm grid, cell origin at the lower left.

source [file join [file dirname [info script]] .. .. layout row.tcl]

row::start pterf_1 13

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
row::rect pdiff  3.52 2.06 6.12 2.36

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

# NOR gates: X, Q, Q_N, Y; Y reaches its column on a poly lane over the top
row::rect poly   3.86 0.30 3.99 3.41
row::rect poly   4.37 0.30 4.50 2.54
row::rect poly   4.88 0.30 5.01 2.54
row::rect poly   5.39 0.30 5.52 2.985
row::rect poly   4.47 2.855 5.52 2.985

# ------------------------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------------------------

foreach x {0.41 0.92 1.43 1.94 2.51 3.08 3.59 4.10 4.61 5.12 5.63} {
    row::rect ndc $x 0.55 [expr {$x + 0.16}] 0.71
}
foreach x {0.41 0.92 1.43 1.94 2.51 3.08 3.59 4.61 5.63} {
    row::rect pdc $x 2.13 [expr {$x + 0.16}] 2.29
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
# NOR inputs: X, Q, Q_N, and Y onto its lane
row::polycontact 3.73 3.18
row::polycontact 4.47 1.52
row::polycontact 4.75 0.99
row::polycontact 4.24 2.84

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

# VSS and VDD straps
foreach x {0.92 2.51 3.59 4.61 5.63} {
    row::rect m1 $x 0.00 [expr {$x + 0.16}] 0.76
}
foreach x {0.92 4.61} {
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

# Q_N
row::rect m1     3.54 0.99 3.75 2.34
row::rect m1     3.54 0.99 4.91 1.15
row::rect m1     4.10 0.50 4.26 1.15
row::rect m1     4.75 0.94 4.91 1.20

# Q
row::rect m1     5.12 0.50 5.33 1.68
row::rect m1     4.47 1.52 5.79 1.68
row::rect m1     4.47 1.47 4.63 1.73
row::rect m1     5.63 1.52 5.79 2.34

# ------------------------------------------------------------------------------
# PC via onto the track
# ------------------------------------------------------------------------------

row::rect via1   2.49 1.79 2.69 1.99

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

row::pin D   m1  0.50 2.52 0.71 3.38  input  signal
row::pctrack
row::pin Q   m1  5.12 0.50 5.33 1.68  output signal
row::pin Q_N m1  3.54 0.99 3.75 2.34  output signal
row::rails

row::finish
