# Scratch decks: ngspice settings of the run folder

A scratch copy of the sndr bench's oscillator deck, run by ngspice in a folder of its own, read the settled period at ss_cold and code 14 as 654.91 ns, against 652.82 ns in the bench. The two decks held the same netlists, options and sources, and the offset was the same with the old and the new relax cell.

Every run folder of `signoff sim` holds a .spiceinit, which ngspice reads from its working folder. It sets the HSPICE compatibility mode (ngbehavior=hsa) beside output settings, and that mode is the one of its settings that changes how the kit's netlists are read, although no run isolated it. With that .spiceinit copied into the scratch folder, the deck gave 46442 accepted time points against 46438 in the bench before the change, and the same first period (623.46 ns) after it.

Copy the .spiceinit of a `signoff sim` run folder into the folder of any scratch deck whose figures you compare with a bench.
