* ideal switched bank for the bank bench's tests: 60 ff units, 100 ff fixed between p and n,
* switches of a level-1 nmos with no capacitance, about 1 ohm on
.subckt brusk_capbank p n b0 b1 b2 b3 b4 vdd vss
cfixed p n 100f
c0p p x0 60f
m0 x0 b0 y0 vss ideal_switch w=100u l=1u
c0n y0 n 60f
r0p x0 vss 1g
r0n y0 vss 1g
c1p p x1 120f
m1 x1 b1 y1 vss ideal_switch w=100u l=1u
c1n y1 n 120f
r1p x1 vss 1g
r1n y1 vss 1g
c2p p x2 240f
m2 x2 b2 y2 vss ideal_switch w=100u l=1u
c2n y2 n 240f
r2p x2 vss 1g
r2n y2 vss 1g
c3p p x3 480f
m3 x3 b3 y3 vss ideal_switch w=100u l=1u
c3n y3 n 480f
r3p x3 vss 1g
r3n y3 vss 1g
c4p p x4 960f
m4 x4 b4 y4 vss ideal_switch w=100u l=1u
c4n y4 n 960f
r4p x4 vss 1g
r4n y4 vss 1g
.model ideal_switch nmos level=1 vto=0.5 kp=1e-2
.ends brusk_capbank
