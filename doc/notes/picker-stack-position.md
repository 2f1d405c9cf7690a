# Stretch step depended on the phase

The first combiner was a balanced tree of plain two-input NAND and NOR gates. At tt and 800 MHz, benches/picker.sp gave stretched periods from 1.070 to 1.117 of nominal, a stretch error of 2.96 points and 16 irregular periods. The same pattern came back in every turn, so the error was systematic and not noise.

The cause was the position of each input in the series stacks. When the transistor next to the rail switches, the internal node of the stack has to move with the output, which adds its capacitance to that edge. A phase that entered a pair gate on the lower transistor rose about 15 ps later than its partner, and the NOR level added a second offset of the same kind. A step from a slow phase to a fast one lost up to 3 points.

Every gate of the tree now has two series stacks with the inputs swapped, each at half the width, and the short branch for phases 8 and 9 is padded with tied inputs. Each phase then meets the same positions and loads on its way out. The same bench gave stretched periods from 1.0990 to 1.1008 of nominal, a stretch error of 0.12 points and no irregular periods.

The new tree first gave a high pulse of 54% of the period, because the falling path through the stacks was 53 ps slower than the rising path. We resized the pair and half gates (PMOS 1.0 um, stacked NMOS 0.45 um) and the last NOR (NMOS 0.75 um), which brought the output to 50.6% high.
