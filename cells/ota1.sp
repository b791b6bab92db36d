* placeholder
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IB IBS EN P1 P1B P2 P2B
R1 INP INN 1k
.ends
