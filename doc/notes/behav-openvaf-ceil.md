# OpenVAF crashes on ceil()

## Seen

Adding `ceil()` to `model/va/wale_vco_behav.va` made `make -f model/va/va.mk va` stop with exit code 101. OpenVAF (it reports 23.5.0, installed as openvaf-r) panicked with "intrinsic llvm.ceil.f64 not found" in `mir_llvm/src/builder.rs`.

## Cause

The code generator has no mapping for `ceil`. `floor` compiles and works.

## Fix

The model writes `-floor(-x)` in place of `ceil(x)`.

Note that on a crash OpenVAF writes a log to `/tmp/openvaf-crash-*.log` and leaves `.o` to `.o3` objects in the output folder, so a failed build must be cleaned before it is trusted.
