RecolBoost: cases from the second review of the plan
=====================================================

Two cases were found by a second reading of the plan and the specification (nothing simulated at the
time). Both held for the plan; each is entered here with what the project did about it.

1. The whole column is never drawn, LVS-checked or extracted
-------------------------------------------------------------

The plan lays out each leaf cell and gives each its own analog configuration, while ``rcb_column`` only
instantiates the leaves in SPICE. Extracted leaves joined by ideal wires would miss assembly errors: HR and
HS swapped between ``rcb_sh`` and ``rcb_outpair``, or a few femtofarads more from the SHR line to HR than
from SHS to HS (3.3 V x 3 fF / 1 pF = 10 mV of CDS offset), while every leaf LVS and every row still pass.

Status: not built yet. No layout exists so far. The rule is on the pending list (``layout``): the column is
laid out whole, from the pixel to the output pair with its level shifters, as a placed and routed
``rcb_column`` with its own analog configuration (DRC, LVS), and the settle, offset, INL and function rows
run on that extracted top-level netlist, not on joined leaves.

2. The 3.3 V row lines had no port, so their load could not be attached
-------------------------------------------------------------------------

The plan's ``rcb_column`` exposed only the 1.8 V inputs RST_L, TX_L and SEL_L, so the ~1 pF row-line loads
could only sit on the 1.8 V side. The bootstrapped RST driver would then be sized against ~50 fF: its lift
falls to ~0.06 V on the real 1 pF line, or, sized for 1 pF, it drives an unloaded line far above the
5.0 V gate rating; and no bench printed RSTH.

Status: fixed. ``rcb_column`` brings out the driven row lines RSTH, TXH and SELH as ports and the channel
benches hang a ~1 pF row line (two RC sections) on each. The driver's own bench loads RSTH with 1 pF and a
pixel reset gate and prints its high level and peak; the project rows ``rsth_max`` (at most 5.0 V) and
``rsth_lift`` (at least 0.8 V above VDDA) hold them at every corner.
