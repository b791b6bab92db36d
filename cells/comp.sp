* kemslewmod StrongARM comparator with NAND SR latch
.subckt comp VDD VSS INP INN CLK Q QB

* tail and input pair
XMT TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u         ; strong tail for a fast decision at ss_cold
XM1 DI1 INP TAIL VSS sg13_lv_nmos w=2u l=0.2u          ; L=0.2u for lower offset at small area
XM2 DI2 INN TAIL VSS sg13_lv_nmos w=2u l=0.2u

* regenerative pair
XN1 OUTN OUTP DI1 VSS sg13_lv_nmos w=1u l=0.13u
XN2 OUTP OUTN DI2 VSS sg13_lv_nmos w=1u l=0.13u
XP1 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u

* precharge while CLK is low
XR1 OUTN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR2 OUTP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR3 DI1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; precharging DI clears the memory of the last decision
XR4 DI2 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* NAND SR latch, Q high for INP above INN
XA1 Q OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA3 Q OUTN NA VSS sg13_lv_nmos w=0.5u l=0.13u
XA4 NA QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1 QB OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB2 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB3 QB OUTP NB VSS sg13_lv_nmos w=0.5u l=0.13u
XB4 NB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* estimated wire loads
CW1 OUTN VSS 3f
CW2 OUTP VSS 3f
CW3 DI1 VSS 2f
CW4 DI2 VSS 2f
CW5 Q VSS 3f
CW6 QB VSS 3f
.ends comp
