CI run time
===========

1. Failure
----------

``.ci/run`` on a clean clone of 10065f1 with an empty HOME was green, but it
took 1 h 52 min on 8 cores of a slower machine, 43,795 CPU seconds in all,
against CI's hard limit of 120 minutes and the aim of 45 minutes and 200 CPU
minutes. On this machine the clean-clone run of a2a6cd2 took 59 minutes and
about 324 CPU minutes of ngspice and the flow. The CPU table of ``make test``
then left out the fault reruns, which run after the spec check and add their
wall time to it.

2. Where the time goes
----------------------

The design runs below were made on this machine with ``signoff sim``, one
bench at one corner, while other benches shared the machine. They are CPU
seconds of ngspice as the bench prints them (schematic, with the drawn blocks
extracted).

=====================  ==========  =====================================================
Run                    CPU (s)     Largest parts
=====================  ==========  =====================================================
loop, tt (10065f1)     1232        settling run 568, lock cycles 259, corner fit 360
loop, fast (10065f1)   1216        settling run 510
model, tt (10065f1)    599         band 16 curves at five temperatures 350, detector 45
spur, tt (10065f1)     321         user time of the whole bench
gain, tt / slow /      103 / 111   pump, filter, node, detector and two band 16 runs
fast (7716eae)         / 128
divchain, tt / slow    277 / 225   trim search 105 to 125 of each
/ fast (cb473a8)       / 362
divlevels, a corner    250 to 290  trim search about 80 %
and both ends
quad, slow (dolac /    582 / 406   20 samples of 20 to 30 s
divq)
=====================  ==========  =====================================================

The trim search on amp_set, four to six oscillator runs of 7.5 ns at every
bench, corner and temperature that runs the oscillator, is the largest single
share after the loop bench: 34 searches a CI run.

3. Changes
----------

* The settling run places pwin as its input gates, which took the loop
  bench at fast from 1216 to 1019 CPU s (doc/notes/loop-bench-run-time.rst).
  Its stand-in clamps vctrl before the cubic, which removed the failed
  operating point at fast (doc/notes/bias-hbt-start.rst).
* The pump mirror fault is aimed at a new gain bench, the edge model's open
  loop at the corner's lock point, which runs in about 2 CPU minutes a corner
  in place of the model bench's 10.
* The divchain window search starts nearer its answer, one run fewer at tt
  and two at fast (doc/notes/divchain-run-time.rst).
* The CPU table counts the fault reruns under fault:NAME and prints the wall
  time of each check, and ``.ci/run`` prints the time of each stage.

The changed benches were run again at every corner before landing
(``signoff sim``, schematic with the drawn blocks extracted). The loop bench
met all its rows, with lock at 396.95, 389.16 and 358.82 ns and step_agreement
at 9.53, 11.41 and 6.14 % at tt, slow and fast (design runs of c1faa64 at tt
and slow, d3b2779 at fast). The model bench at tt printed all 111 figures equal
to the digit before and after its block runs moved to dolac/blocks.py (design
runs of 10065f1 and b5f936c). Under the halved pump mirror the gain bench read
loop_bandwidth_lock at 3.08, 2.26 and 4.13 MHz at tt, slow and fast, so the
fault is caught at slow.

4. Attempts that were not kept
------------------------------

Two cheaper trim searches were tried against the full-length search at tt
(design runs of 10065f1 on a scratch branch): trials of 2.1 ns from the state
that the trial before settled to kept code 12 at 27 C where the full search
keeps 9, and full-length trials at a 2.5 ps step kept 9 against 8 at -40 C.
Three tt trials end within 2 mV of the comparator's threshold (sd less td of
+2.02, -1.45 and +0.70 mV), so the kept code follows the vtail preset that the
trial before leaves, and any shorter trial moves it. Neither was kept.

5. Standing
-----------

No clean-clone ``.ci/run`` was made on the commits of this change, so its CPU
total and wall time are not measured. From the runs above, the changes take
about 17 CPU minutes out of the loop bench over three corners and about 24 out
of the pump fault's rerun, while the gain bench adds about 6 to the spec
check, which leaves the total near 290 CPU minutes, over the 200 of the aim. The trim search, the model bench's curve runs and the
whole pwin in the model's detector and pulse runs are the next places to cut.
