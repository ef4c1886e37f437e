# Whole circuit too slow on the extracted core

Case: the whole-circuit benches were moved to the drawn core by giving core its layout key in signoff/frontend.toml (capacitance-only extraction, as in signoff/core.toml), instantiating it in the top level in place of lnta and capbank, and dropping the estimated wire loads of BWP, BWN and XN. `signoff sim signoff/frontend.toml frontend --corner slow` on that change (branch extracted, commit 2c2d6dd, run before the sweep started from code 0's operating point) was stopped by the 100-minute time-out. Its sweep took 50 minutes and its transient reached 723 ns of 791 ns in 49 minutes. The schematic's transient at a 5 ps cap, run at the same time on the same machine, finished all 791 ns in 47 minutes.

Cause: the extraction adds about 1,600 capacitors to the core, many of them couplings between the branch, the bank's fingers and the LNTA's rows. The transient on that netlist ran about twice as slowly per simulated nanosecond as on the schematic at the same 25 ps cap. The frontend bench, already over its time at a corner on the schematic, would then run past its time-out in a CI run with eight simulations at once.

Fix: not made yet. The whole-circuit benches stay on the schematic with the estimated wire loads, and the extracted core has its own row (core_hrr3_estimate in signoff/core.toml). A shorter frontend transient is needed first (the tone window in a deck of its own, see the failure note on the bench times).
