# Fine loads on both polarities

Before this change each bit of a segment sat on one line node, so it slowed the falling edge of that node for one launch and its rising edge for the other, and bit 0 moved mainly the faster launch. Each bit is now spread over every node of its segment in equal parts, odd and even alike.

- Seen first: with each bit halved onto the two nodes of a segment, and the small halves kept as the old pair of an nfet on the inverted code beside a minimum pfet that turns off with the code, bit 0 slowed the line by -1.3 ps on the rising launch and -0.3 ps on the falling one (len 2, tt). The carries into bits 3 to 7 stepped 8 to 14 ps against an average of 1.7 ps a code. Scratch decks, not project benches.
- Cause: the pfet of the pair removes charge over the lower part of the swing while the nfet adds it over the upper part, so their difference depends on the edge and on the corner, and the old sizes had been trimmed to one node and one edge.
- Fix: the pair is two nfets, one on the inverted code and a minimum one on the true code (a new inverter a bit), so only their width differs. Every bit goes in equal parts onto all the nodes of its segment. From single-bit runs at len 2 and len 6, bits 5, 6 and 7 came out 2.5 to 4% heavy against bits 0 to 4 on both launches, and were scaled by 0.97, 0.962 and 0.975. The carries at len 6 then lay within 0.55 of a code on both launches.

At len 0 to 2 the bits on l=0.5 devices still weigh differently on the two launches, by about 3%, through the edge shape at the tap and the shifter. Segment 0's bits 5 to 7 are sized for the rising launch, which is the slower one there and the one the lock follows. The figures at each corner are the line deck's step rows.
