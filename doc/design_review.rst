Design review: cases that held for the plan
===========================================

Cases from the second review of the plan that held when simulated, in the project's words. The
state of each and the test or run that answers it stand in docs/review.md.

Case 1: the ageing gates pass a derate wrong by a factor of two
---------------------------------------------------------------

Fixed. At x = 0.30 the closed form gives S = 0.357, a 7.1% rise of fall_transition at 20%. Half of
that sits inside the 5% bound of the held-out and direction checks, so those gates alone do not
prove the derate. The change rule (library aged-minus-fresh change within 25% of ngspice's, or
0.5 ps) is now an accuracy gate at every held-out point, at every direction point (every input
slew at the largest and the smallest load, 20%) and at the largest load at 5% and 10%; a cell that
misses is left out and listed. The derate no longer scales the whole table value, whose ramp-set
part carries no R3: it acts on the load-dependent part (k·δ·C·∂T/∂C), or takes the change of the
paper's discharge on the network's measured I-V family with the switching gate driven by the
driver waveform, chosen per table on grid points. That second option gives each input of a stack
its own sweep condition: NAND2xp5 A drives the lower device, whose gate is still rising while the
output falls. Tests: tests/test_ageing.py (change rule limits, derate form by hand, direction floor,
read-back) and tests/test_quasistatic.py (ramp model by hand). Run: `nudge ci`, whose change-rule
tables stand in reports/ageing-DFFHQNx1-tt.md.

Case 3: stacked pull-downs
--------------------------

Held. NAND2xp5's pull-down is a two-device stack; one device's x (0.302) is not the stack's
(0.336), and the resistor on the lower device degenerates the upper one, so the cell_fall change of
the stack (about 7% at 20%) is far from the single device's (about 1%). Both devices now get their
resistor, and R3 and R5 come from a DC sweep of the whole network.

Case 4: the run store key omits the netlist
-------------------------------------------

Held for the plan as written; the project's key already hashed every included file.

Case 5: a left-out arc removes its paths from timing
----------------------------------------------------

Held: a cell whose required arc is left out could still be mapped. A cell with any arc left out is
now left out whole at that level.
