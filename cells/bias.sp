* kemslewmod bias mirror tree
.subckt bias VDD VSS IREF SLOW IB1 IBS IB2

* self-biased cascode master
* IREF drops about 0.2 V across RC, which sets the cascode gates (IREF) above the mirror
* gates (GM). Master and outputs then see the same drain voltage in both modes, which a
* plain diode cannot give at the slow mode's low current density.
XRC IREF GM VSS rhigh w=0.5u l=7u                       ; about 20 kohm, 0.2 V at 10 uA
XCM GM IREF NX VSS sg13_lv_nmos w=2u l=0.5u ng=2        ; two 1u/0.5u cascode units
XMD NX GM VSS VSS sg13_lv_nmos w=2u l=2u ng=2           ; two 1u/2u mirror units, 5 uA a unit in fast mode

* slow-mode units
* Their gates are switched, not their drains, so no switch carries current and the
* 16-unit master stays 8 times the fast one.
XCS GM GCAS NX VSS sg13_lv_nmos w=14u l=0.5u ng=14      ; 14 more cascode units
XMS NX GMIR VSS VSS sg13_lv_nmos w=14u l=2u ng=14       ; 14 more mirror units
XT1N GCAS SLOW IREF VSS sg13_lv_nmos w=1u l=0.13u
XT1P GCAS SLOWB IREF VDD sg13_lv_pmos w=1u l=0.13u
XO1 GCAS SLOWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; holds the cascode units off in fast mode
XT2N GMIR SLOW GM VSS sg13_lv_nmos w=1u l=0.13u
XT2P GMIR SLOWB GM VDD sg13_lv_pmos w=1u l=0.13u
XO2 GMIR SLOWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIN SLOWB SLOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; SLOW inverter
XIP SLOWB SLOW VDD VDD sg13_lv_pmos w=1u l=0.13u

* output sinks
XM1 N1 GM VSS VSS sg13_lv_nmos w=4u l=2u ng=4           ; 4 units, 20 uA into ota1
XC1 IB1 IREF N1 VSS sg13_lv_nmos w=4u l=0.5u ng=4
XMS1 NS GM VSS VSS sg13_lv_nmos w=1u l=2u ng=1          ; 1 unit, 5 uA into the enhancer
XCS1 IBS IREF NS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XM2 N2 GM VSS VSS sg13_lv_nmos w=2u l=2u ng=2           ; 2 units, 10 uA into ota2
XC2 IB2 IREF N2 VSS sg13_lv_nmos w=2u l=0.5u ng=2

* estimated wire loads
CW1 IREF VSS 20f
CW2 GM VSS 20f
CW3 IB1 VSS 15f
CW4 IBS VSS 15f
CW5 IB2 VSS 15f
CW6 NX VSS 5f
.ends bias
