Drift testbench presets and the retune check
============================================

1. Observation
--------------

The drift testbench repeats an active run ('_again') when vtail moves by more
than RETUNE (3 mV) over the timed 1.8 ns, starting the repeat from the last
sample of vtail. In the runs of de30934 (schematic, signoff sim), 4, 5 and 6
of the 19, 20 and 21 runs were repeats at tt, slow and fast. Every repeated
run again moved by more than 3 mV, and its figures were within 2.7 MHz, 3.5 mV
of vtail and 4.9 mV of amplitude of the first run's.

2. Cause
--------

vtail carries about 13 to 15 mV peak to peak at twice the tank frequency. The
check compares the first and last samples of the timed window, so its verdict
follows the phase of that ripple more than the motion of vtail. A 20 ns run at
tt (-40 C, kick start) whose vtail means were flat within 0.5 mV over its last
2 ns still read a move of -10.1 mV.

Under the ripple, vtail does still move. The tank starts from the kick with
the peak detectors at rest, so de starts 130 to 160 mV below its settled value
and the loop drives vtail up by 50 to 80 mV within 2 ns. The loop then takes
longer than the 7.5 ns run to settle, and vtail still moves by 1 to 10 mV over
the timed window. The vtail preset does not change this trajectory. Runs at tt
preset exactly at the window mean of the earlier runs (0.802 V at -40 C and
0.810 V at 125 C) read moves of +10.4 and -19.1 mV and frequencies within
0.9 MHz of the runs they repeat. A better vtail preset, for example a line
through the two nearest temperatures, therefore can't avoid the repeats.

3. Alternative measured
-----------------------

A version of the testbench that presets the loop's state was run at every
corner, with the same header and netlist as signoff sim but outside it. Each
active run presets vtail from the nearest temperature and xaac.de at re, taken
from the frozen run at the same temperature, plus the offset (de - re) of the
nearest run. The move of vtail is read from whole-cycle means over the first
and last 0.3 ns of the timed window, against the same 3 mV. The frozen runs
are made first, for re.

The table compares this version with the present testbench.

========  ===========  ===========  ==============  ==============  =========
Corner    CPU before   CPU after    runs before     runs after      repeats
========  ===========  ===========  ==============  ==============  =========
tt        507.8 s      403.5 s      19              15              4 to 0
slow      566.1 s      393.1 s      20              15              5 to 0
fast      617.2 s      470.8 s      21              16              6 to 1
========  ===========  ===========  ==============  ==============  =========

The runs count the TRIM search. Every active run then moved by less than
2.2 mV over its window, apart from the first run at 27 C at fast (4.2 mV).

The figures move by more than the scatter of the present method. ppm_per_c
moved by +0.75, -2.34 and +0.48 ppm/C at tt, slow and fast, and
frozen_ppm_per_c by +0.70, 0.00 and -0.69 ppm/C, because the frozen tail
follows the 27 C vtail. At slow, vtail at 125 C fell from 0.901 to 0.873 V and
the amplitude from 313 to 286 mV. A kick-start run of 20 ns at slow and 125 C
reached 0.883 V and 291 mV. The frequencies of both versions are read on the
tail of the compensation varactor's bias node, which the loop preset does not
touch, so neither version reads a settled frequency.

4. Status
---------

The testbench is unchanged, because the alternative moves its figures. The
repeats cost 20 to 30 % of the testbench's CPU and moved ppm_per_c by at most
0.9 ppm/C.
