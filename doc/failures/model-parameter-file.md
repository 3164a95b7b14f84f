# Model read no parameters in Icarus

The first run of the model bench gave a model INL of 191 LSB against 0.0015 LSB on the transistors, and vvp printed operand width errors while still exiting with 0. The model read its parameter file with $fscanf into a `string` variable, which Icarus 13 leaves empty, so no name matched and the outputs were built from garbage.

Fix: the name is read into a packed vector, the index into a four-state integer, and every parameter must appear exactly once or the model stops with $fatal. The bench reads the simulators' logs for error lines as well as their exit codes, because vvp and ngspice can exit with 0 after an error. tests/test_model.py covers a missing, garbled, unknown and repeated parameter and a missing file.
