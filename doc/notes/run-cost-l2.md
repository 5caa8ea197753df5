# Run cost over budget with the second band

The CI run of 5d3144d took 204.5 CPU minutes (32 min 6 s on 8 cores) against the plan's 150 for both bands. rf and rf_l2 took 121.5 of them, 4.5 to 5 CPU minutes a run with eight runs sharing the machine. Before bank_l2 was drawn the rf run took 1.8 CPU minutes in CI and 2.1 minutes on an idle machine.

## What was measured
- One rf run at tt on the drawn core with one other run beside it took 3.4 to 3.9 CPU minutes (`signoff sim signoff/isalna.toml rf rf_l2 --corner tt`, scratch copies of e028208's tree), so about half the rise is the core and half the sharing of the machine.
- The extracted netlist holds 142 MOS fingers, 51 MIMs and 268 wiring capacitors. bank_l2 adds 23 fingers and 14 MIMs, about 20% of the devices, which does not account for a near doubling.
- The start-up bench and its fault went from 9 to 28 CPU minutes when the transient began to start from zero node voltages (doc/notes/startup-operating-point.md).

## Not done yet
No attempt at a fix has been recorded. The next step is to time the rf bench's parts on the drawn core (the eight trim transients, the CW transient, the AC runs and the noise), and to look at the transient's step count with the band switch's common node floating behind its pull-up.
