# Kit models not found from the shared library

The first rf bench runs from the project root stopped with `Unable to find definition of model ...res_rppd`.

## Cause
The rf and stab benches drive ngspice through libngspice, so that the trim routine can call a reading function between transients. The shared library reads `.spiceinit` from the working folder only. It ignores SPICE_USERINIT_DIR, where signoff puts the start-up file that loads the kit's OSDI models, so the PSP and r3_cmc models were never loaded.

## Fix
`isalna.spice.Session` runs the lines of `$SPICE_USERINIT_DIR/.spiceinit` as commands when it starts. The command-line ngspice still reads the file itself.
