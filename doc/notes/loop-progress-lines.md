# Progress of the long loop runs

The transistor and settling runs last several CPU minutes each, and the bench was meant to print the reference cycle reached on stderr while they run. The first attempt stopped the transient at each mark with ngspice's stop and resume commands and wrote a line to a file. The runs completed, but ngspice writes "simulation interrupted" at every stop, which the project's runner treats as a failed simulation, so every marked run was reported as failed.

The loop decks now run without stops. eldring/core.py starts ngspice itself for a marked run, reads the time reached that ngspice reports on its standard output while it runs (its "Reference value" lines), prints each mark as it is passed, and afterwards applies the same failure rules to the whole log as spice.run does. ngspice only reports the time every few seconds of CPU, so short runs print no marks.
