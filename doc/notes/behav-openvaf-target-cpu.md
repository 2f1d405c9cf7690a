# OpenVAF builds for the host CPU by default

## Seen

The crash log of the OpenVAF panic (see the ceil note) lists `target_cpu: "native"` among the options of a plain `openvaf -o FILE SOURCE` call. `openvaf --help` confirms that native is the default.

## Cause

OpenVAF tunes the LLVM code for the machine that compiles, the same as `-march=native`, which is not used in this project.

## Fix

`model/va/va.mk` passes `--target_cpu generic`. The settling and step runs gave identical waveforms with a native and a generic build of the same source. We don't use batch mode (`-b`), which keeps a cache, and `-b` can't be combined with `-o` anyway. With an empty HOME the build writes only `build/va/*.osdi`.
