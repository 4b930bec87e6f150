# Offset fit read the simulator's time step

The first offset run at tt with the trim bits measured one by one gave a step of 0.3887 mV, within 2% of the nominal 0.3906 mV, but bit 1 weighed 1.914 steps, 4.3% light, so the bench withheld the trimmed offset. A second try with a one-cycle settle window after each code change made bit 0 read 0.899 steps instead.

The cause was the transient's largest step of 10 ns. Listing the x1 steps of the code-0 window showed single steps up to 250 uV off their neighbours with no code change near them. A bit window of 5 cycles sees a drift of about 195 uV a cycle for each trim step, so one such error moves a bit weight by several percent. With the same deck at a 2 ns largest step every step of a window agreed within 1 uV, and the code change left no mark on the next step, so the settle windows were dropped again.

The decks of the first integrator alone, which feed the offset fit, now run at a 2 ns largest step (offset run 1 at tt took 139 s instead of 86 s). The modulator decks of the dc bench keep 10 ns, as the triangular average of 256 bits does not see errors of this size.

This was later overtaken. The scatter came from the relative tolerance, not the step: at reltol 1e-4 the steps repeat to a few microvolts at a 10 ns largest step, so the offset decks now run at 10 ns with reltol 1e-4 (doc/notes/offset-windows.md).
