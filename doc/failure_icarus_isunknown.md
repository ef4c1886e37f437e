# Icarus miscounted unknown outputs

Case: the logic testbench counted unknown outputs with `$isunknown({code, det_rst, ...})` inside an `if` at each clock edge. Under Icarus 13 the condition was true at thousands of edges whose printed values were all 0 or 1.

Fix: the testbench tests `(^{...}) === 1'bx` instead, which gives the same answer in Icarus and Verilator.
