Ring outside the tuning bench's speed guesses
=============================================

The tuning runs size their time step and their plateaus from a guess of the ring's rate at
each corner, log-linear in band and control voltage, and check the measured rates against it
afterwards. Two changes of the ring moved it outside the guesses.

With the fbd stage on n4 the ring at fast, band 7 and 0.5 V ran at 764 MHz, and the plateau
sized from the guess of 948 MHz held only four of the five cycles the bench reads, so the
bench stopped. With 26 starve units instead of 23 the ring at slow, band 7 and 0.5 V ran at
715 MHz, above the 689 MHz that had sized the time step, and the bench stopped again.

The guesses are now 480 to 1450 MHz at fast and 440 to 1020 MHz at slow (band 0 at 0.5 V to
band 7 at 1.2 V). Both failures stopped the bench with a message, as they should.

The figures are from blocks bench runs on the schematic netlists, outside CI.
