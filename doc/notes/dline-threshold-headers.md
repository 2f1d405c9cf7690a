# Threshold as a drive cut in the line

Each line now locks with its own threshold in, so the threshold must be a share of the line's delay that holds while the fine code adds up to half again as much load. A fixed load loses its share as the load grows, so the threshold cuts the drive of every stage instead.

- Seen first: with the cut made by footers (an nfet base and three switched fingers under each stage's nfet, and pfet headers on the other side), the code 2 share of the rising launch went from 4.1% at fine 0 to 4.95% at fine 255 (len 4, tt), while the slowing for a 2.5% droop went from 4.1% to 3.7%. The trip estimate moved from 2.5% to 3.3% over the fine range. Scratch decks, not project benches.
- Cause: a footer degenerates the nfet by its current, and with a heavier load the nfet spends more of the edge at full current, so the cut grows with the load. The pfet headers lost share slightly with the load, about as fast as the supply sensitivity falls.
- Fix: pfet headers only, one for each stage, each a base device and one finger a bit, in triode. The flop's launch driver and the output inverter carry headers too, so len 0 keeps the share of the longer lengths. In the line deck at tt (build/dline_tt) the trip estimate of the slower, rising launch at len 4 then moves by 0.05 points for code 2 and 0.12 for code 4 between fine 16 and 240.

The fingers of one header do not add, because the header's resistance goes as one over the conductance left. Codes 1, 2 and 4 are sized on their own. Code 3 trips near 4.8%, code 5 near 9%, and codes 6 and 7 above 10% (len 4, fine 128, tt). The falling launch keeps a spread of 0.24 points (code 2) and 0.48 (code 4) at len 4, and up to 1.06 points for code 4 at len 0 at ff_1v89_m40c, because its supply sensitivity falls with the fine load faster than its share. It is the faster launch at every length, so the lock and the trip follow the rising one, but the 0.1-point target of the trip budget is not met on that launch.
