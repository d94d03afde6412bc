Switched capacitor bank
=======================

The coarse tuning of the oscillator is a 5-bit binary bank, ``brusk_capbank``. Bit k connects
2^k unit capacitors on each side of the tank through one NMOS switch between the two bottom plates,
so a higher code adds capacitance and lowers the frequency. The unit is a cap_mim_m3_1 of
5.9 by 5.9 um whose top plate is on the tank node. An off switch leaves its drains at half of vdd
through a res_high_po divider fed from the inverted bit, and a small clamp NMOS on each drain holds
the drains of an on bit at vss. The schematic is ``blocks/brusk_capbank.spice``.

Layout
------

The bank is drawn in Magic by ``layout/brusk_capbank.tcl`` from the PDK's device generators, and
``make layout`` writes ``build/layout/brusk_capbank.gds``. The GDS is not committed. The script
places one generated MIM cell 60 times in each half, 10 rows of 6, with the 31 real units ringed by
dummies so that every real unit has the same neighbours. The rows of each bit are placed
common-centroid about the middle of the half array, and the n half is the mirror image of the p
half about the vertical axis, so a gradient across the axis cancels between the halves. The
dummies have both plates tied to the top plate net.

The tank nodes p and n run on metal 5 over the metal 4 top plates. Each unit's bottom plate reaches
its bit's metal 2 line through one via2, drawn in one procedure, ``unit_via``. The switches sit on
the axis beside the rows of their bit, with the drain clamps at the finger ends and the inverters
and bias resistors beside them. Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - bit
     - units a side
     - switch fingers
     - finger width (um)
   * - 0
     - 1
     - 1
     - 16
   * - 1
     - 2
     - 1
     - 32
   * - 2
     - 4
     - 2
     - 32
   * - 3
     - 8
     - 4
     - 32
   * - 4
     - 16
     - 7
     - 36.57

Each finger is a device of its own with its own drains, and neighbouring fingers are turned so
that facing stripes carry the same drain net. With stripes shared between fingers the small bits
had more junction area per um of width than the large ones, and the step error was about
0.19 LSB. Wide single fingers keep the extracted netlist small: with 5 to 25 fingers of 3.2 to
10.24 um the extracted bank had 99 MOSFETs, which made the oscillator bench's transient about
twice as slow as with the schematic. With the fingers above it has 45.

The bank measures 178.74 by 76.75 um, 13,718 um\ :sup:`2`. Every bench of the loop simulates the
extracted bank (capacitance only) through the cell's ``layout`` key in ``signoff/brusk.toml``.

.. image:: capbank_layout.png

The picture is drawn from the GDS by ``layout/plot_layout.py`` (``make layout-plot``).

Step error
----------

The bank bench (``benches/bank.py``) sets each of the 32 codes in turn, drives p and n with 1 V
differential at 2.4 GHz around vdd/2 and takes the bank's capacitance as the differential
susceptance over the angular frequency. The LSB is the mean step over the range, and ``dnl_lsb``
is the largest error of one step against it, either sign. The limit is 0.5 LSB at tt, ss_hot and
ff_cold and the design target 0.25 LSB. The table gives the figures of
``signoff sim signoff/capbank.toml bank --corner tt,ss_hot,ff_cold``, on the extracted layout and,
with ``--schematic``, on the schematic, at commit 234905e.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - dnl_lsb, extracted
     - 0.0873
     - 0.0816
     - 0.0939
   * - worst step, extracted
     - 7 to 8
     - 7 to 8
     - 7 to 8
   * - LSB (fF), extracted
     - 30.876
     - 35.663
     - 26.491
   * - code 0 (fF), extracted
     - 276.76
     - 296.38
     - 257.35
   * - code 31 (fF), extracted
     - 1233.9
     - 1401.9
     - 1078.6
   * - dnl_lsb, schematic
     - 0.0164
     - 0.0174
     - 0.0152
   * - code 0 (fF), schematic
     - 155.69
     - 173.65
     - 137.96
   * - code 31 (fF), schematic
     - 1133.8
     - 1302.3
     - 978.23

The layout adds about 120 fF of fixed differential capacitance at code 0 and 100 fF at code 31,
mostly the bottom plates of the dummies and the drains of the off switches, so the tank capacitor
of the core was cut from 14.3 to 12.1 um a side to keep band 16 near 2.4 GHz at the search voltage.

One unit at the limit
---------------------

To see the overlap with the bank at its step-error limit, bit 0's two units were enlarged from 5.9
to 7.1 um a side in a copy of the schematic, which gives 0.504 LSB at ss_hot in the bank bench
(worst step 15 to 16). The vco bench at ss_hot on that copy (``signoff sim signoff/brusk.toml vco
--corner ss_hot``, schematic of commit 16afa3e, before the bank was drawn) gave a least overlap of
86.73 % (bands 24 and 25), against 89.39 % for the nominal schematic at ss_hot in the last CI
run before the bank was drawn, and the limit of 30 %. That run was made on the schematic, not on the extracted layout.
