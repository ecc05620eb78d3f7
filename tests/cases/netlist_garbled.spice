* extraction cut short: a capacitor with no value and no .ends
.subckt integ outp outn vss
X0 outp vcp xota_topp vdd sg13_lv_pmos w=40.6u l=1u ng=14
C0 outp
