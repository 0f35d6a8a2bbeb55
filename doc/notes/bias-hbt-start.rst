NaN self-heating node at the start of decks holding bias
========================================================

1. Design
---------

The bias block holds three npn13G2 devices (xq1, xq2 with Nx=8, xq3). The
kit's npn13G2 is self-heated (selft=1), with the thermal node of each device
inside its subcircuit. The drawn block is extracted with xq2 folded into one
nx=8 device, exactly the schematic's instance.

2. Failure
----------

With pwin placed as its input gates (30218b9), the settling run of the loop
bench failed at fast. The operating point printed ngspice's notice that the
temperature limiting function received NaN, and the run was reverted
(69071ef).

3. Cause
--------

Scratch operating points at fast (design run of 10065f1, extracted bias)
show that the notice is not particular to the drawn block, to xq2 or to the
fast corner.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Scratch deck
     - first Newton solve
   * - bias alone, extracted, at -40, 27 and 125 C
     - NaN, dynamic gmin stepping finds the point
   * - bias alone, schematic, at -40 C
     - NaN, gmin stepping finds the point
   * - bias alone, selft=0 on all three HBTs
     - no NaN, gmin stepping still needed
   * - bias alone, selft=0 on two HBTs, xq2 self-heated
     - no NaN
   * - bias alone, selft=0 on two HBTs, xq3 self-heated
     - NaN
   * - one diode-connected npn13G2 (Nx=1), 40 uA source, -40 C
     - no NaN
   * - the same with the drain of an off PSP MOS on its node
     - NaN
   * - bias alone, nodeset of na, nb, nc, pd and vg
     - no NaN, Newton converges directly

ngspice starts every self-heated VBIC with its junctions at their critical
voltage and its thermal node at zero rise. Where a PSP drain shares the
HBT's node, the first solve sends the thermal node to NaN. Every deck that
holds the bias block, schematic or drawn, prints the notice and is carried
by dynamic gmin stepping (for example every oscillator, pump and filter run
of the loop bench at fast, design run of 10065f1). The cause is therefore in
neither the block, its drawing, nor the extraction of the sign-off command,
and no change was made to the block.

What stopped the settling run was the path of that gmin stepping. With the
extracted bias and pwin as its gates, it carried vctrl to about 1.8e149 V,
where the oscillator stand-in's cubic overflowed and ngspice printed
"Error: ... out of range for ^ in line b.xosc.bphi". The bench fails any run
whose log holds an error line. With the schematic bias, or with xq2 as eight
Nx=1 devices, the same deck passed through other points and gave the same
operating point (vb_cml 0.677977 V).

4. Fix
------

The stand-in (vcofb_aid in benches/aids/behavioural.spice) clamps vctrl to
0 to vdd before its cubic. vctrl stays between about 0.3 and 0.9 V in every
transient, so the clamp never acts there. The scratch deck at fast then
found its operating point with no error line (vctrl 0.5538 V, vb_cml
0.677977 V).

The tuning anchor at slow that d558f55 runs again without its varactor gate
presets was not examined here, and that rerun stands.
