* matched pair, written for the net capacitance tests
.subckt pair vdd vss outp outn tail
X0 outp g tail vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 outp vss 5.0e-15
C1 outn vss 4.0e-15
C2 outp outn 1.5e-15
C3 outp tail 2.0e-15
C4 tail outn 1.0e-15
C5 vss outp 1.0e-15
C6 vdd vss 9.0e-15
.ends
