# Bank bit buffer slower than its finger resistors

With a minimum second inverter (1 um and 2 um) in every bit, the carry bench showed 3.5 ns from the code edge until every finger gate was within 5 % on the step 31 to 32. Bit 5's inverter drives 24 finger resistors of 30 kohm in parallel (1.25 kohm) and their 24 gates, so its own output resistance added to the finger time constant. The second inverter now scales with the finger count (up to 8 um and 16 um in bit 5), and the settling time is 3.0 ns in both directions at tt.
