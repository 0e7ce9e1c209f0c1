# Logic library built without a name

## What happened

The first build of the d_cosim library ran ngspice's vlnggen script on cosim/sar10_cosim.sv and rtl/sar10_logic.sv. Verilator and g++ both finished without an error, but the library came out as a file named `.so` next to a folder named `_obj_dir`, so the make rule found no build/cosim/sar10_cosim.so.

## Cause

vlnggen takes the library name from the first argument that ends in `.v`. With only `.sv` sources it finds none, and its fallback to `verilated` is never reached because of how its argument loop ends, so the name is left empty. The script's own examples all use `.v` files, which hides this.

## Fix

The make rule links cosim/sar10_cosim.sv into its work folder as sar10_cosim.v and passes that link first. Verilator parses it as SystemVerilog all the same, because its default language applies to `.v` files too. The rule also checks that sar10_cosim.so exists after vlnggen, because the script exits with status 0 when it makes nothing.
