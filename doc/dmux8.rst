Conventional domino mux (abwide_dmux8_x1)
==========================================

abwide_dmux8_x1 is an 8-input one-hot domino mux with a foot and a fixed
keeper, the reference against which the split cell is judged. Two of them
joined by an OR2 make the conventional 16:1 of the study.

Operation
---------

While CK is low, MP precharges DYN and the foot MF is off, so the select and
data inputs may already be set. When CK rises, MF turns on and a branch whose
select and data are both high discharges DYN through its two series devices
and the foot. The output inverter raises Y, and Y turns the keeper MK off.
Once DYN has fallen nothing recharges it until CK falls, so Y stays high
whatever the inputs do while CK is high.

MK is a full keeper with its gate on Y. While DYN is high it holds DYN
against noise and leakage on the branches, and at the start of an evaluation
the selected branch must overcome it. Its size sets both the noise margin
(UNA) and the evaluation time, and the range corners set how strong it may
be.

In each branch the select device sits at DYN and the data device below it.
Every data bit may rise during evaluation, while only one select rises in a
cycle, so no unselected middle node is ever connected to DYN.

Devices
-------

The sizes are those of ``cells/abwide_dmux8_x1.cdl``. Every length not given
is 0.13 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Between
     - W (um)
   * - MP
     - PMOS precharge
     - CK
     - VDD and DYN
     - 0.8
   * - MS0 to MS7
     - NMOS select device
     - S0 to S7
     - DYN and X0 to X7
     - 0.6
   * - MD0 to MD7
     - NMOS data device
     - D0 to D7
     - X0 to X7 and F
     - 0.6
   * - MF
     - NMOS foot
     - CK
     - F and VSS
     - 1.2
   * - MK
     - PMOS keeper
     - Y
     - VDD and DYN
     - 0.32
   * - MNY, MPY (output inverter)
     - NMOS, PMOS
     - DYN
     - drive Y
     - 0.5, 0.9

The cell is 11.04 um wide (23 sites, 55.6 um\ :sup:`2`). The branch devices
are as wide as the template's NMOS row holds them, and a foot wider than
1.83 um would bring its F column within M1.b of the VSS rail, so the
generator refuses one.

Sizing
------

MK is sized for the whole operating range of the library: the kit's five
model corners, 1.08 to 1.32 V and -40 to 125 C. The working rule is that Y
crosses VDD/2 within 800 ps of CK rising with one branch on, at the four
study conditions, at both sign-off corners and at three range corners (sf,
1.08 V, -40 C and 125 C, and ss, 1.08 V, -40 C). At sf, 1.08 V, -40 C and at
ss, 1.08 V, -40 C it must also hold in every one of 30 mismatch samples. The
keeper is a PMOS fighting two slow NMOS in series, so sf (slow NMOS, fast
PMOS) at the lowest supply is where a keeper fails first.

The sweep ``benches/sizing/band.py`` draws and extracts each size in a scratch
copy of the project. It runs the study bench for UNA (two cells and an OR2 at
tt, 1.2 V, 110 C) and for CK to Y at the study conditions, and the range
benches of ``signoff/abwide_range.toml`` through ``signoff sim`` for the
range corners and the mismatch samples.

.. list-table:: abwide_dmux8_x1 sizes, extracted
   :header-rows: 1

   * - MK w/l (um)
     - MF (um)
     - Branch (um)
     - UNA (V)
     - CK to Y, sf, 1.08 V, -40 C (ps)
     - Worst of 30 samples there (ps)
   * - 0.30/0.13
     - 1.2
     - 0.6
     - 0.626
     - 407
     - 549
   * - 0.32/0.13
     - 1.2
     - 0.6
     - 0.630
     - 443
     - 642
   * - 0.34/0.13
     - 1.2
     - 0.6
     - 0.640
     - 490
     - 801
   * - 0.36/0.13
     - 1.2
     - 0.6
     - 0.645
     - 554
     - 1186
   * - 0.34/0.13
     - 1.8
     - 0.6
     - 0.621
     - 416
     - 598
   * - 0.36/0.13
     - 1.8
     - 0.6
     - 0.626
     - 456
     - 728
   * - 0.38/0.13
     - 1.8
     - 0.6
     - 0.635
     - 511
     - 997
   * - 0.30/0.13
     - 1.2
     - 0.45
     - 0.659
     - 895
     - 1787

The 0.34 um keeper misses by under a picosecond in one sample, and the
0.32 um keeper is the strongest of the sweep that meets the rule
everywhere, with 158 ps to spare in its worst sample. Every other condition
of the rule is easier: its worst is 482 ps at slow_1p08V_125C in the study
bench and 430 ps at ss, 1.08 V, -40 C alone. A wider foot speeds the
evaluation but lets the noise through just as much, so at equal delay it buys
no UNA, and narrower branches raise UNA but cannot evaluate at sf in the
cold. UNA moves little with the keeper at this size, because the noise
pulses open all eight branches at once and MK is small against them. A
foot of 2.0 um was faster still, but its F column came within M1.b of the
VSS rail in DRC.

The earlier keeper of 0.50/0.13 um had a UNA of 0.696 V, but Y never rose at
sf, 1.08 V, and it took 1.29 ns at ss, 1.08 V, -40 C.

Operating range
---------------

CK to Y of the extracted cell with one branch on, the worst of its eight
branches, with 5 fF and one abwide_inv_x1 on Y, from one run of
``benches/sizing/band.py --grid`` (the range bench ``dmux8_eval``) on the
cells of commit 9918b00, which set MK to 0.32 um. A cut marked "miss" is over 800 ps.

.. list-table:: CK to Y over the range
   :header-rows: 1

   * - Process, temperature
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - ss, -40 C
     - 430 ps
     - 291 ps
     - 219 ps
   * - ss, 25 C
     - 396 ps
     - 284 ps
     - 222 ps
   * - ss, 125 C
     - 396 ps
     - 300 ps
     - 242 ps
   * - sf, -40 C
     - 443 ps
     - 283 ps
     - 209 ps
   * - sf, 25 C
     - 385 ps
     - 269 ps
     - 208 ps
   * - sf, 125 C
     - 378 ps
     - 282 ps
     - 227 ps

The cell works over the whole range. With the clock stopped high for 1 us at
ff and fs, 1.32 V, 125 C, Y stays below 1 % of VDD in both leaky input states
(every select low with every data bit high, and S0 high with D0 low), and at
fs, 1.08 V, -40 C DYN is within 0.1 % of VDD when CK rises again in the 2 ns
cycle. ``signoff run signoff/abwide_range.toml`` holds the cell to these
rows in CI. The mismatch rows use the kit's mismatch models with signoff's
fixed seeds.
