# Shortest delay with the clock buffer and the headers

The line's own clock buffer (two inverters on vdda) and the threshold headers both lengthen the fixed path, and len 0 must stay within 1.25 ns at ss_1v71_125c.

- Seen: with segment 0 on lvt devices at l=0.35, as the longer segments, len 0 at fine 0 took 1.268 ns at ss_1v71_125c for the rising launch (scratch deck, nominal models). Along that path ph0 to the flop clock took 97 ps, the first stage 190 ps, the second 440 ps, the tap's pass gate 213 ps and the shifter and dl_out driver 240 ps.
- Fix: segment 0 on standard devices at l=0.15, as segments 1 and 2 already were. Len 0 came to 0.99 ns at the same corner. The fixed path is then about 60% of len 0, so the launch driver and the output inverter got threshold headers of their own.
- Side effect: segment 0 switches less delay per femtofarad, so its fine loads were raised to keep the len 0 span over the step to len 1 (len 0 at fine 255 above len 1 at fine 0 at tt and ss_1v71_125c). The first raise put len 0 back to 1.23 ns at ss_1v71_125c, and the segment's load unit was cut to 0.22 um.

The line deck now gives 0.887 ns at tt and 1.155 ns at ss_1v71_125c for len 0 at fine 0 (runs build/dline_tt and build/dline_ss_1v71_125c). With code 4 in it is 1.279 ns at ss_1v71_125c, past 1.25 ns, and a line still locks there at 1.25 ns (len 0, fine 64 in the deck's lock case) only because the sense amplifier reads late some 85 ps past the period. The row line_shortest is taken with the threshold out.
