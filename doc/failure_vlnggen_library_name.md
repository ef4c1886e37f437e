# vlnggen named the cosimulation library ".so"

Case: `make cosim` ran `ngspice -b vlnggen` on the two `.sv` sources. The script takes the library name from the first argument ending in `.v` only, so it wrote `build/cosim/.so` and the rule's `test -f build/cosim/cal_cosim.so` failed.

Fix: the cosim rule clears the old build and renames `.so` to `cal_cosim.so` after vlnggen.
