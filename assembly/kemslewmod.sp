* kemslewmod top level
.subckt kemslewmod VDD VSS VINP VINN VREFP VREFN VCM VCMI IREF CLK SLOW SRE_EN RST DOUT DOUTB
xbias VDD VSS IREF SLOW IB1 IBS IB2 bias
xclock VDD VSS CLK D RST P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB PC RS RSB clkgen
xint1 VDD VSS VINP VINN VREFP VREFN VCM VCMI IB1 IBS SRE_EN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB RS RSB O1P O1N int1
xint2 VDD VSS O1P O1N VINP VINN VREFP VREFN VCM VCMI IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB RS RSB O2P O2N int2
xcomp VDD VSS O2P O2N PC D DB comp

* output drivers
XOP1 DOUT DB VDD VDD sg13_lv_pmos w=2u l=0.13u         ; 2:1 for equal edges into the readout
XON1 DOUT DB VSS VSS sg13_lv_nmos w=1u l=0.13u
XOP2 DOUTB D VDD VDD sg13_lv_pmos w=2u l=0.13u
XON2 DOUTB D VSS VSS sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
CW1 D VSS 10f
CW2 DB VSS 10f
CW3 O1P VSS 10f
CW4 O1N VSS 10f
CW5 O2P VSS 10f
CW6 O2N VSS 10f
.ends kemslewmod
