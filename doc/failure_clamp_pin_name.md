# Clamp pin buffer shorted by its own net name

Case: the first top level with a CLAMP pin named the buffered net inside dolmen_trap `clamp`. An operating point of the whole circuit at tt with the bench's CLAMP source high and low (a throwaway deck built from the same bench functions) listed no node `xfe.clamp`, and the bank's clamp gates followed the source directly.

Cause: ngspice does not tell upper from lower case, so the internal net `clamp` was the pin CLAMP itself. The kit's buffer had its input tied to its output, and the bank was driven straight from the bench's source.

Fix: the buffered net is `bank_clamp`. The same operating point lists `xfe.bank_clamp` at 1.2 V and 0.07 uV with the pin high and low, and the clamp gates follow it.
