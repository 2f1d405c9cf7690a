# Lock logic library from vlnggen

## Seen

The lock and loss-of-lock logic runs in ngspice as a Verilator model inside d_cosim, built by `ngspice vlnggen`. The first build gave a library named `.so` beside a work folder `_obj_dir`, and the decks could not load it.

## Cause

vlnggen takes the library's name from the first source that ends in `.v`. Our sources end in `.sv`, so the name came out empty. Reading vlnggen and running it showed three more hazards. It exits with status 0 when Verilator fails, Verilator's makefile takes CFLAGS, CXXFLAGS and CPPFLAGS from the environment, and it stops if it finds an inputs.h in the current folder.

## Fix

rtl/cosim.mk renames the library after the build, checks that it exists, drops the compiler flags from the environment and runs vlnggen inside build/cosim. The model is built from the wrapper wale_lock_cosim, with one input vector and one output vector, because vlnggen reorders the ports of the top module.

## Result

`make cosim` builds build/cosim/wale_lock_cosim.so, and a failed Verilator run fails the build. The shim keeps its last outputs in file-level variables, so two d_cosim instances that load one library can hide each other's changes, and each library is loaded by one instance.
