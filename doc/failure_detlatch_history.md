# A large step of input shifted the next reading

Case: the first version of the updated detlatch bench measured the no-input case just before the optimum. At fast the optimum then read 4.5 mV lower than the same code measured after another optimum reading, which is as large as the 5 % step under test. The reset level was the same in both, so the shift comes from a slow recovery of the bias after the input changed from nothing to full swing. Its path was not isolated.

Fix: the no-input evaluation runs last in the bench. In a search, successive codes differ by a few percent in squared amplitude, so the shift scales down with the change of input.
