# Rising and falling launches of the detector line

The line carries ph0 divided by two, so the sense amplifier reads a rising launch in one cycle and a falling launch in the next. The two take different paths through the toggle flop and the shifter to vdda.

- Seen: in the single-line calibration deck at tt the two launches differ by 20 to 50 ps depending on the length, and their order changes from one length to the next. The flop gives a rising launch in two gates (118 ps) and a falling one in one gate (25 ps), and the shifter is slower on a falling output.
- Hazard: a DLL that steps on single samples locks wherever one edge reads late and the other early, anywhere in a band as wide as the difference. The detect line trips on whichever edge crosses first, so a lock at the wrong side of the band lowers the trip point by the difference over T times S, up to 1.5 points at 1.25 ns for 30 ps.
- Fix in the bench: a decision waits one cycle for the codes to settle and then reads two launches, one of each edge, and counts as late when either is late. The lock and the trip then refer to the same, slower edge, and the difference drops out because both lines have it.

The product's DLL follows the same rule. With the divide-by-four launch, a read window takes two consecutive launches, one of each edge, and reads late when either is late (CH6). The detector bench co-simulates that DLL, and its figures come from the runs of this change.
