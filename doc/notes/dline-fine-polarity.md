# Fine loads on both polarities

Each fine bit of a segment used to sit on one line node, so it slowed the falling edge of that node for one launch and its rising edge for the other, and bit 0 moved mainly the faster launch. Each bit is now spread in equal parts over every node of its segment.

- Seen first: with each bit halved onto the two nodes of a segment, and the small halves kept as the old pair of an nfet on the inverted code beside a minimum pfet, bit 0 slowed the line by -1.3 ps (len 2, tt, scratch deck) and the carries into bits 3 to 7 stepped 8 to 14 ps against 1.7 ps a code on average.
- Cause: the pfet of the pair removes charge over the lower part of the swing while the nfet adds it over the upper part, so their difference depends on the edge and the corner.
- Fix: the pair is two nfets, one on the inverted code and a minimum one on the true code (one new inverter a bit), so only their width differs, and every bit goes onto all the nodes of its segment. Single-bit runs at len 2 and 6 found bits 5 to 7 2.5 to 4% heavy on both launches, and they were scaled by 0.97, 0.962 and 0.975. The carries at len 6 then lay within 0.55 of a code on both launches at tt.

Not fixed: the pairs, the l=0.15 singles and the l=0.5 singles track differently over the corners. The line deck's largest step is 0.39% of the delay at tt, 0.41% at ss_1v71_125c and 0.65% at ff_1v89_m40c (carries into 64 and 128) against 0.18%, and at ss_1v71_125c the carries into 16, 32 and 96 at len 6 step back by up to 0.08%. One device class for every bit is the next step.
