# Common-mode probe lost on the drawn int1

After the stability testbench was changed to run both integrators from one loop, the run on the extraction printed no margin for the int1 common-mode loop at either code. ngspice reported that the vector xint1.x1.cms did not exist, and every later vector of that loop failed with it. The deck built the probe as v(xint{$stage}.x1.cms). signoff maps an inner net of a drawn cell only where the deck writes out the name in full, so the current sources on that net were moved to xint1.x1_cms and the probe was not. Runs on the schematic were not affected.

The deck now writes out the probe of each stage in full. The next run at ff_hot printed the int1 common-mode margins at codes 0 and 31.
