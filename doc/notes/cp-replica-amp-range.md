# Charge pump: replica amplifier output below its input range

## Seen

With the first replica amplifier (an NMOS-input and a PMOS-input five-transistor stage with their outputs tied), the replica node tracked vctrl at 0.4 and 0.9 V but stopped at 1.35 V with vctrl forced to 1.4 V (tt, code 4). The down-source gate stayed near 0.75 V instead of moving to rebalance the currents.

## Cause

The amplifier output drives the down-source gates, which sit near 0.75 V. At an input of 1.4 V the NMOS pair's tail node is about 0.95 V, so the output transistor of the NMOS stage had its drain below its source and could not sink current. The PMOS stage is off at that input, so no stage controlled the output.

## Fix

The NMOS half became a mirrored stage. Its pair drains into two PMOS diodes, and the output is driven by a PMOS mirror and an NMOS mirror, so the output level no longer depends on the input common mode. The PMOS five-transistor stage is kept for inputs below about 0.65 V. The replica now tracks within 2 mV at 1.4 V and the up/down mismatch there is 0.01% (benches/cp.sp, tt).

The dump buffer keeps the plain tied stages because its output follows its input.
