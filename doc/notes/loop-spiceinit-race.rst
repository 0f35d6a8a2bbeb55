Start-up file shared by two loop runs
=====================================

1. Failure
----------

In the clean-clone run of ``.ci/run`` on 6ba641f, the loop bench stopped at
slow. Its lock_start run ended at the netlist with "Unable to find definition
of model xdolac.xbias.xr0:res_rppd", so lock, step_agreement, lock_count and
lock_correction had no figure there. The same deck, run again by hand in a
copy of the folder, read its netlist with no error.

2. Cause
--------

The loop bench runs its ten transistor cycles and its settling run at once,
in two worker processes that both write into the corner's folder. Each
ngspice run writes the folder's .spiceinit first, and that file loads the
kit's compiled device models, r3_cmc among them, which rppd needs. The
settling run rewrote the file 9 ms after lock_start had written its deck, so
the ngspice of lock_start read a file that had just been truncated, loaded no
device models and found no model for rppd.

3. Fix
------

dolac/spice.py leaves .spiceinit alone when it already holds the right text,
and otherwise writes a file of its own name and renames it into place, so a
reader sees either the old file or the new one whole. Two unit tests in
tests/test_spice_run.py check both cases.
