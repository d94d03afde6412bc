* brusk_vco: oscillator core, band bank and coil on one tank
.subckt brusk_vco outp outn vtune vb kick en b0 b1 b2 b3 b4 vdd vss
xcore outp outn vtune vb kick en vdd vss brusk_vco_core
xbank outp outn b0 b1 b2 b3 b4 vdd vss brusk_capbank
xcoil outp outn vss brusk_coil
.ends brusk_vco
