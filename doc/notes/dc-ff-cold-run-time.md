# dc bench at ff_cold ran past its time-out

The dc bench at ff_cold did not finish within the sign-off's 30 minutes for one run, while tt, ss_hot and ss_cold took 8 to 10 minutes (run 2, 286 modulator cycles). Eight-cycle cuts of the same deck with ngspice's statistics on gave:

| deck at ff_cold | time for 8 cycles | Newton iterations a time point |
|---|---|---|
| modulator, 10 ns largest step | 53 s | 12.8 |
| modulator, 5 ns | 81 s | 11.9 |
| modulator, 2 ns | 86 s | 9.5 |
| first integrator and integrator 2 without the comparator, 10 ns | 19 s | 4.6 |
| modulator at tt, 10 ns | 13 s | about 4 |

The gear method, rshunt and a larger gmin changed nothing, nor did shorting the input.

We first laid the extra iterations on the StrongARM. That was wrong. The cause is the kit's fast nfet card (ff and sf), whose velocity-saturation terms hold Newton back at -40 C in every switching nfet. Four plain inverters need 10.7 Newton iterations a time point at ff, -40 C against 3.6 at tt, and the modulator with y driven from a source instead of the comparator still took 38452 iterations over 8 cycles against 41374 with it. Nothing in the options removes it. The run time at ff_cold is cut by simulating fewer switching devices (one wider transmission gate a switch function instead of parallel copies, and a leaner phase generator), and the dc bench keeps a time-out that covers its longest run.
