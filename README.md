# ilisize

ilisize sizes, lays out and signs off the active vector modulator of a 60 GHz bidirectional beamformer on IHP SG13G2. The modulator sums the output currents of two Gilbert-cell variable-gain amplifiers, driven in quadrature, on a pair of rppd load resistors. A binary-weighted nmos current DAC sets the magnitude of each amplifier's gain and a fully switched quad sets its sign, so the pair places the output vector anywhere in the plane. The tool writes the schematic, the state table of the 256 control states and the layout from one sizes file, and hands them to the sign-off.

## Use

Two commands do all set-up on a fresh machine with the kit under `$PDK_ROOT`.

| command | what it does |
| --- | --- |
| `make` | builds the Python environment, writes cells/vector_modulator.spice and build/gds/vector_modulator.gds from sizes/vector_modulator.toml, and runs `signoff run signoff/vector_modulator.toml` |
| `make test` | builds the Python environment and runs the tests |

`make extract` writes the extracted netlist that the sign-off simulates, Magic's with the resistance of every wire drawn to an npn13G2 terminal, and a second with the inductance of the RF paths as well. `make inductance` runs the states and range benches on that second netlist, which the sign-off cannot take, `make symmetry` compares the I and Q VGAs and the P and N halves of each in the netlist and in the drawn RF paths, and `make spacing` checks the wide-line spacing rules of Metal1 to Metal5, which the kit's DRC deck misses between two wide lines; .ci/run runs all three after the sign-off. `make table` rewrites the committed state table, `make characterise` the committed npn13G2 characterisation and `make size` the sizes file, and no other target touches them. `make optimise` runs the least-area study and its random baseline under build/optimise and plots their convergence in doc/optimise_convergence.png. The steps also run alone as `ilisize characterise`, `ilisize size`, `ilisize table`, `ilisize optimise`, `ilisize netlist`, `ilisize layout`, `ilisize extract` and `ilisize check`, and `ilisize rf` prints every RF path of the drawn cell with its wires, cuts and resistance.

## Sign-off

The project needs the `signoff` command, which judges the drawn cell (DRC, LVS, extraction) and runs the benches on the extracted netlist at every corner and mismatch sample against the locked specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not built yet, with a reason on each row.

## Files

| folder | contents |
| --- | --- |
| ilisize/ | the Python package and its command `ilisize` |
| characterisation/ | the npn13G2 characterisation table and its plot |
| sizes/ | the sizes of the vector modulator and the bounds of its optimiser |
| cells/ | the generated schematic and state table |
| benches/ | ngspice decks and their post script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design document and the design review |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
