# Fine code carry on the slower launch

The detector bench takes the first lock as the lowest fine code at which the reference line reads late, because the DLL steps upward from the shortest length and stops there. Near the carry into the top fine bit that code is not unique.

- Seen: at tt with tclk 1.25 ns (nominal, wale_dline as committed in a4c6944), one run found the lock at len 2, fine 122 (fine 121 early) and another at fine 130 (fine 129 early). Fine 126 read late in the first run. The slower launch reached tap 6 after 1068 to 1070 ps at fine 122 in the first run and after 1066 to 1068 ps at fine 130 in the second, while the faster launch went from 974 ps to 989 ps over the same eight codes. Runs build/detector2/final_tt_1.25 and build/detector3/new1_tt_1.25.
- Cause: on the slower launch the top fine bit adds about 12 ps (ten codes) less delay than the seven bits below it together, while on the faster launch it adds about 5 ps more. A search that comes down from above the carry can stop at the upper of the two codes.
- Fix in the bench: the table's middle point is fine 127, so the estimate stays below the carry when the lock is there, and a lock found within 16 codes above the carry reads fine 127 and searches on downward when it reads late. The bench's run at tt with 1.25 ns on the same line (build/detector3/new2_tt_1.25) came down to fine 130, read fine 127 late and locked at fine 122.

The line itself is not changed. A DLL that dithers across the carry would move the trip point by the lost delay over the supply sensitivity, about 0.6 points at tt with 1.25 ns, so the fine DAC's top bit needs sizing for each launch edge.
