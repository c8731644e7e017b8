# First reference edge of the power run

The power bench measures the analog top in lock, so its closed-loop run should start with the reference edge at TDCos and no phase step. The first version placed that edge from the phase-detector fit alone, at code 16.5 of the fit's line. In bench power at tt_0p70v_25c the logic then read -3 from the offset on all seven cycles of the run (transistors, schematic), on the edge of the lock window of 3. The fit runs the reference path against a stand-in ring phase, and its zero does not carry over to the closed-loop deck to better than a few codes, which the loop bench also meets and corrects with aim runs.

The bench now runs one aim run of half a reference cycle on the same deck and moves the edge by the code that it reads. The next run at the same corner started at 0 and read 0, 0, -1, -1, -1, 0. The supply currents barely depend on the code. Over the seven cycles read at -3, each reference period drew within 0.1% of the others on vdda, so two settling cycles are enough ahead of the four that are integrated.
