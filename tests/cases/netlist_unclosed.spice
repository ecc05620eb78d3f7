* subcircuit with no .ends
.subckt integ outp outn vss
C0 outp vss 1f
