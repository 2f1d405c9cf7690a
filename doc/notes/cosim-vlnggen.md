# Lock detector in d_cosim

The lock detector (wale_lock) runs in ngspice as a Verilator model inside d_cosim. `make cosim` builds it with `ngspice vlnggen` into build/cosim/wale_lock_cosim.so. vlnggen reorders the ports of the top module, so the model is built from the wrapper wale_lock_cosim, which has one input vector and one output vector.

| Bit | Signal |
| --- | --- |
| in[2] | wide |
| in[1] | rst_n |
| in[0] | ref_clk |
| out[0] | lock |

d_cosim hands the first node of each list to the top bit of the vector, so a deck lists the inputs as `[wide rst_n ref_clk]`. With the list reversed, the demonstration deck (benches/lock_cosim.sp) never sees lock rise.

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
- Verilator starts every flop at zero, and the asynchronous reset only acts on a falling rst_n or a clock edge seen while the model runs. When rst_n is low from time zero, the window sample starts low instead of high, so a rising edge of ref_clk between the release and the first falling edge would count a quiet cycle that was never sampled. With ref_clk rising at zero and rst_n released at 5 ns or at 15 ns, the demonstration deck with wide held low gives lock at 0.64 us and 0.66 us, which are the 32 cycles expected in each case.
- d_cosim opens the library by the path given, relative to the folder that ngspice runs in. The demonstration deck uses build/cosim/wale_lock_cosim.so and must be started in the project root. signoff runs each deck in its own folder and replaces `$ROOT` in the deck with the project root, so a deck run by signoff gives the path as `$ROOT/build/cosim/wale_lock_cosim.so`.
