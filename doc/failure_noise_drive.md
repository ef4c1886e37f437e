# Single-ended drive moves the notch code in .noise

The first noise bench drove INP alone and grounded INN through its 50 ohm, since .noise takes one input source. The common-mode part of that drive is converted to a differential current by the one-sided branch, so the least differential output at 3 GHz fell at code 39 instead of code 29 to 30. The bench now drives the two 50 ohm resistors from one source through two noiseless controlled sources of gain +0.5 and -0.5, and finds the same code as the notch bench.
