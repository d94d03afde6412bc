Design failures
===============

Each entry is a failure met while the first-cut blocks were built, with its cause and the fix. The
figures come from block testbenches on the schematic at the corner named.

Bias start-up latched at sf_cold
--------------------------------

The first start-up device pulled the PMOS gate line of the beta multiplier to the NMOS gate line. At
sf_cold, Vthn plus |Vthp| is about 1.8 V, above the 1.71 V supply, so that short made a stable state
near 0.3 uA and the reference never started. The other corners looked correct. The start-up device
now pulls the PMOS gate line to vss, and a sense device releases it once the NMOS gate line has risen.

No headroom for an NMOS pass device in the pump reference
---------------------------------------------------------

The pump reference was first a PMOS mirror diode above an NMOS pass device whose source sat at vmid.
|Vthp| is close to 1 V in these models, so at 1.71 V the pass device was left in triode and its gate
would have had to rise above the supply. The amplifier now drives the gates of a cascoded PMOS mirror
directly, and the reference leg puts vmid across R_icp.

Cascode mirror in triode
------------------------

The first cascode gate bias for the reference mirror left the top device at 0.1 V drain to source. A
narrower, longer diode (w = 0.42 um, l = 1 um) brings the cascode gate down far enough.

Slow pump reference after enable
--------------------------------

With a 5 uA amplifier tail and 2 pF of compensation, icp took 760 ns to settle after en rose. A
10 uA tail and 0.5 pF give 120 ns at tt, with at least 77 degrees of phase margin at every corner.

PFD reset overlap too long
--------------------------

The first reset NAND had l = 0.3 um pull-ups driving four gates, which gave 321 ps of overlap, above
the 150 to 300 ps window. A 2 um wide pull-up of minimum length gives 206 ps at tt.

Skew between up and upb
-----------------------

The transmission gate that matches the extra inverter on the complement path ran up to 30 ps off.
Resizing it (1.5 um PMOS, 0.42/0.2 NMOS) brings the skew to 3 ps or less at tt.

Plain mirrors cannot hold the pump match
----------------------------------------

Even at l = 8 um the NMOS source current moved by about 5 % between 0.25 and 1.45 V across it, and
the UP and DN errors add, giving 8 to 12 % mismatch. A replica branch and an amplifier now set the
UP source so that the replica's UP and DN currents are equal.

One-stage idle buffer too weak
------------------------------

A one-stage idle buffer could not carry the 150 uA idle current while a switch was held on. The idle
node sagged by 0.1 to 0.3 V, and through the replica this moved the UP current by up to 12 %. A
two-stage buffer with a PMOS output stage replaced it.

Output buffer missing its clock after enable
--------------------------------------------

The duty loop's amplifier output starts at 0 V after enable and could only climb at its bias current
into its capacitor, so clk_out was missing for more than 100 ns. A follower now lifts the slicer
bias within a few nanoseconds of enable and switches itself off once the loop runs.

Duty amplifier without headroom
-------------------------------

Long-channel PMOS devices in this kit have a threshold near 1.0 V, so the duty amplifier's mirror and
input pair left no room for the tail. The sensed level was moved to about three quarters of vdd, the
PMOS loads were shortened to l = 0.35 um, and the bias diode was widened.

Duty loop gain too low
----------------------

A resistor self-bias on the slicer, in parallel with a weaker trim resistor, loaded the amplifier
output and cut the loop gain to about 9, which left 52 to 56 % duty. The loop now sets the slicer bias
alone, through a 20 kohm path.

Duty loop oscillation
---------------------

With 0.5 pF on the amplifier output and a driver chain too slow to reach full swing, the loop
oscillated with a period of 10 to 12 ns. The chain was widened and the capacitor raised to 2 pF.

Duty offset under mismatch
--------------------------

Small amplifier devices and narrow sensing resistors gave -1.3 % duty on one mismatch sample. The
input pair, its loads and the sensing resistors were widened.
