# Lock detector in d_cosim

The lock and loss-of-lock logic (wale_lock with its feedback counter and watchdog) runs in ngspice as a Verilator model inside d_cosim. `make cosim` builds it with `ngspice vlnggen` into build/cosim/wale_lock_cosim.so, from the same sources that wale_logic uses. vlnggen reorders the ports of the top module, so the model is built from the wrapper wale_lock_cosim, which has one input vector and one output vector. The wrapper takes calibration as complete and never changes the ratio.

| Bit | Signal |
| --- | --- |
| in[3] | fb_clk |
| in[2] | wide |
| in[1] | rst_n |
| in[0] | ref_clk |
| out[1] | lol |
| out[0] | lock |

d_cosim hands the first node of each list to the top bit of the vector, so a deck lists the inputs as `[fb_clk wide rst_n ref_clk]` and the outputs as `[lol lock]`. With the list reversed, the demonstration deck (benches/lock_cosim.sp) never sees lock rise.

The reset is released through two reference flops, so the first PFD cycle after the release is not counted and lock rises one reference cycle (20 ns) later than with the first detector, which had no synchronizer.

## Build failure met

The first build with vlnggen gave a library named `.so` next to a work folder `_obj_dir`. vlnggen takes the library's name from the first source that ends in `.v`, and our sources end in `.sv`, so the name came out empty. We rename the library in rtl/cosim.mk after the build.

Other points found while reading vlnggen and running it:

- vlnggen exits with status 0 when Verilator fails, so the make rule checks that the library exists.
- It compiles with `-Os -fpic` and adds no `-march`. Verilator's makefile still takes CFLAGS, CXXFLAGS and CPPFLAGS from the environment, so the rule drops them.
- It works in the current folder and stops if it finds an inputs.h there, so the rule runs it inside build/cosim.

## Limits of the ngspice side

- The shim frees its Verilator context when setup returns, while the model keeps a pointer to it. Valgrind on the demonstration deck reports no invalid access, because a model built without `--timing` does not read the context during a step. A model built with `--timing` sets the context's time in every step, so it would.
- The shim keeps the last output values in file-level variables. Two d_cosim instances that load the same library share them, so one instance can hide an output change of the other. Each library should be loaded by one instance.
- Inputs are two-state and an UNKNOWN input is ignored, so a bridge input between its thresholds keeps the old value.
- Verilator starts every flop at zero, and an asynchronous reset acts only on a falling edge or at a clock edge seen while the model runs. The synchronized resets start at zero too, so every flop takes its reset value at its own first clock edges, and the reset is released two reference edges after rst_n rises. The window sample therefore starts high, as in the RTL. The demonstration deck has not been run since the wrapper gained fb_clk and lol.
- d_cosim opens the library by the path given, relative to the folder that ngspice runs in. The demonstration deck uses build/cosim/wale_lock_cosim.so and must be started in the project root. signoff runs each deck in its own folder and replaces `$ROOT` in the deck with the project root, so a deck run by signoff gives the path as `$ROOT/build/cosim/wale_lock_cosim.so`.
