* kemslewmod StrongARM comparator with buffered SR latch
.subckt comp VDD VSS INP INN CLK Q QB

* tail and input pair
XMT TAIL CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1     ; strong tail for a fast decision at ss_cold
XM1 DI1 INP TAIL VSS sg13_lv_nmos w=4u l=0.4u ng=2      ; large area, offset sigma about 5 mV
XM2 DI2 INN TAIL VSS sg13_lv_nmos w=4u l=0.4u ng=2      ; matched to XM1

* regenerative pair
XN1 OUTN OUTP DI1 VSS sg13_lv_nmos w=2u l=0.2u ng=1     ; long to keep its mismatch small
XN2 OUTP OUTN DI2 VSS sg13_lv_nmos w=2u l=0.2u ng=1     ; matched to XN1
XP1 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1     ; restores the winning side
XP2 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1     ; matched to XP1

* precharge while CLK is low
* Precharging DI as well clears the memory of the last decision.
XR1 OUTN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; precharge in well under 12 ns
XR2 OUTP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; matched to XR1
XR3 DI1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; precharge in well under 12 ns
XR4 DI2 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; matched to XR3

* output buffers
* They give OUTP and OUTN equal loads. The low threshold keeps them quiet while both
* outputs dip together before regeneration.
XIN1 SN OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; strong pull-down for a low threshold
XIP1 SN OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; weak pull-up
XIN2 SP OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; matched to XIN1
XIP2 SP OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; matched to XIP1

* NOR SR latch, Q high for INP above INN
XA1 QB SN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; set pull-down
XA2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; holding pull-down
XA3 NA Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1         ; series pull-up, 30 fF output line
XA4 QB SN NA VDD sg13_lv_pmos w=2u l=0.13u ng=1         ; series pull-up, 30 fF output line
XB1 Q SP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; reset pull-down
XB2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; holding pull-down
XB3 NB QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1        ; series pull-up, 30 fF output line
XB4 Q SP NB VDD sg13_lv_pmos w=2u l=0.13u ng=1          ; series pull-up, 30 fF output line

* estimated wire loads
CW1 OUTN VSS 2f
CW2 OUTP VSS 2f
CW3 DI1 VSS 1f
CW4 DI2 VSS 1f
CW5 SN VSS 2f
CW6 SP VSS 2f
CW7 Q VSS 3f
CW8 QB VSS 3f
.ends comp
