# Filter operating point with the preset closed

## Seen

In the model's filter deck, the operating point of wale_lpf with the preset switch closed landed on false solutions for some tap codes, for example -0.66 V at code 1 in one run at tt, although the ladder and tap select were correct. In a deck that also held the pump's DC sweeps, the open filter node made every code change fall back to gmin stepping and tripled the run time.

## Cause

The cause was not traced further. The same ladder and select give the right taps in a transient from any start, so only the DC solution is at fault.

## Fix

- The filter deck (`benches/model_filter.sp`) reads the taps and the preset resistances from transients, 8 us for each code followed by a 10 uA step into vctrl, and not from operating points.
- The pump's DC sweeps run in a deck of their own (`benches/model_pump.sp`), with vctrl held by a source on the filter's own node.

## Result

The model bench reads every tap from its transient at each corner. Its preset network settles within 4 to 15% of `benches/lpf.sp` at the slowest code (see the note on preset settling in the gain count).
