# ------------------------------------------------------------------------------
# pterf_and2_1.tcl         pterf_and2_1 layout, placed shape by shape
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes pterf_and2_1.mag.
# Every coordinate is in um on the 5 nm grid, cell origin at the lower left.
# The NOR latch is pterf_1's; left of it the dual-rail tree replaces the
# input inverters and the sense pull-downs.

source [file join [file dirname [info script]] .. .. layout row.tcl]

row::start pterf_and2_1 13

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

row::frame

# ------------------------------------------------------------------------------
# Diffusion
# ------------------------------------------------------------------------------

# NMOS tree: the X pull-downs at W 0.15 with contact heads kept 0.07 clear of
# the gate poly, then the Y stack at W 0.30. The stack's gates sit 0.29
# apart, 0.11 over the minimum, so that the at gate clears the bt pad.
row::rect ndiff  0.12 0.48 0.42 0.78
row::rect ndiff  0.42 0.48 0.69 0.63
row::rect ndiff  0.69 0.48 0.99 0.78
row::rect ndiff  0.99 0.48 1.26 0.63
row::rect ndiff  1.26 0.48 2.49 0.78

# NOR pull-downs
row::rect ndiff  3.52 0.48 5.86 0.78

# Cross-coupled pair at W 0.15. Its drain heads run out to X and Y above
# their NMOS contacts: X to 0.12 from the side, so that its pSD reaches the
# side and the Y gate keeps 0.68 from it (pSD.b).
row::rect pdiff  0.12 2.06 0.99 2.36
row::rect pdiff  0.99 2.06 1.26 2.21
row::rect pdiff  1.26 2.06 1.56 2.36
row::rect pdiff  1.56 2.06 1.83 2.21
row::rect pdiff  1.83 2.06 2.49 2.36

# NOR stacks
row::rect pdiff  3.52 2.06 6.12 2.36

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------

# tree gates: bf, af, bt up to their pads; at on a lane past Y to its pad
row::rect poly   0.49 0.30 0.62 0.92
row::rect poly   1.06 0.30 1.19 0.92
row::rect poly   1.60 0.30 1.73 0.92
row::rect poly   2.02 0.30 2.15 1.05
row::rect poly   2.02 0.92 2.86 1.05

# cross-coupled pair gates: Y on the left device, X on the right
row::rect poly   1.06 1.88 1.19 3.07
row::rect poly   1.63 1.88 1.76 3.41

# NOR gates: X, Q, Q_N, Y; Y reaches its column on a poly lane over the top
row::rect poly   3.86 0.30 3.99 3.41
row::rect poly   4.37 0.30 4.50 2.54
row::rect poly   4.88 0.30 5.01 2.54
row::rect poly   5.39 0.30 5.52 2.985
row::rect poly   4.47 2.855 5.52 2.985

# ------------------------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------------------------

foreach x {0.19 0.76 1.33 2.26 3.59 4.10 4.61 5.12 5.63} {
    row::rect ndc $x 0.55 [expr {$x + 0.16}] 0.71
}
foreach x {0.76 1.33 2.26 3.59 4.61 5.63} {
    row::rect pdc $x 2.13 [expr {$x + 0.16}] 2.29
}

# ------------------------------------------------------------------------------
# Poly contacts
# ------------------------------------------------------------------------------

# inputs bf, af, bt, at; pads kept clear of the X and Y lines
row::polycontact 0.39 0.99
row::polycontact 1.13 0.99
row::polycontact 1.61 0.99
row::polycontact 2.63 0.99
# cross-coupled gates
row::polycontact 1.15 2.84
row::polycontact 1.63 3.18
# NOR inputs: X, Q, Q_N, and Y onto its lane
row::polycontact 3.73 3.18
row::polycontact 4.47 1.52
row::polycontact 4.75 0.99
row::polycontact 4.24 2.84

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

# VSS and VDD straps
foreach x {0.19 1.33 3.59 4.61 5.63} {
    row::rect m1 $x 0.00 [expr {$x + 0.16}] 0.76
}
row::rect m1     4.61 2.08 4.77 3.56

# inputs
row::rect m1     0.34 0.94 0.55 1.48
row::rect m1     1.13 0.94 1.34 1.48
row::rect m1     1.61 0.94 1.82 1.48
row::rect m1     2.60 0.94 2.81 1.48

# X
row::rect m1     0.76 0.50 0.92 3.34
row::rect m1     0.76 3.18 3.94 3.34

# Y
row::rect m1     2.26 0.50 2.42 3.00
row::rect m1     1.10 2.84 4.40 3.00
row::rect m1     4.24 2.79 4.40 3.05

# PC down to its via
row::rect m1     1.305 1.745 1.515 2.34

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

row::rect via1   1.31 1.79 1.51 1.99

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

row::pin at  m1  2.60 0.94 2.81 1.48  input  signal
row::pin af  m1  1.13 0.94 1.34 1.48  input  signal
row::pin bt  m1  1.61 0.94 1.82 1.48  input  signal
row::pin bf  m1  0.34 0.94 0.55 1.48  input  signal
row::pctrack
row::pin Q   m1  5.12 0.50 5.33 1.68  output signal
row::pin Q_N m1  3.54 0.99 3.75 2.34  output signal
row::rails

row::finish
