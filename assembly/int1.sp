* kemslewmod first integrator: ota1 with its sampling, DAC, integrating and reset switches
.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM VCMI IB1 IBS SRE_EN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB RS RSB O1P O1N

* OTA
* The VINP-side summing node GP drives INN, so O1P-O1N rises by half of VIN minus the
* selected reference each p2. VLGP and VLGN are plain wires, the loop-gain break points.
xota VDD VSS AINP AINN O1P O1N VCM IB1 IBS SRE_EN P1 P1B P2 P2B CMC CMG SOURCEP SOURCEN SINKP SINKN ota1
VLGP AINN GP dc 0
VLGN AINP GN dc 0

* ota1's CMFB sense node and gates, and its enhancer outputs, through plain wires
* VLGC is the common-mode loop-gain break point of stab1, and the settle bench reads each
* enhancer half's output current in the four others.
VLGC CMG CMC dc 0
VSRP SOURCEP O1P dc 0
VSRN SOURCEN O1N dc 0
VSKP O1P SINKP dc 0
VSKN O1N SINKN dc 0

* sampling capacitors, 4 units a side
XCSP1 TP BP cap_cmim w=9.1u l=9.1u
XCSP2 TP BP cap_cmim w=9.1u l=9.1u
XCSP3 TP BP cap_cmim w=9.1u l=9.1u
XCSP4 TP BP cap_cmim w=9.1u l=9.1u
XCSN1 TN BN cap_cmim w=9.1u l=9.1u
XCSN2 TN BN cap_cmim w=9.1u l=9.1u
XCSN3 TN BN cap_cmim w=9.1u l=9.1u
XCSN4 TN BN cap_cmim w=9.1u l=9.1u

* integrating capacitors, 8 units a side
XCIP1 GP O1P cap_cmim w=9.1u l=9.1u
XCIP2 GP O1P cap_cmim w=9.1u l=9.1u
XCIP3 GP O1P cap_cmim w=9.1u l=9.1u
XCIP4 GP O1P cap_cmim w=9.1u l=9.1u
XCIP5 GP O1P cap_cmim w=9.1u l=9.1u
XCIP6 GP O1P cap_cmim w=9.1u l=9.1u
XCIP7 GP O1P cap_cmim w=9.1u l=9.1u
XCIP8 GP O1P cap_cmim w=9.1u l=9.1u
XCIN1 GN O1N cap_cmim w=9.1u l=9.1u
XCIN2 GN O1N cap_cmim w=9.1u l=9.1u
XCIN3 GN O1N cap_cmim w=9.1u l=9.1u
XCIN4 GN O1N cap_cmim w=9.1u l=9.1u
XCIN5 GN O1N cap_cmim w=9.1u l=9.1u
XCIN6 GN O1N cap_cmim w=9.1u l=9.1u
XCIN7 GN O1N cap_cmim w=9.1u l=9.1u
XCIN8 GN O1N cap_cmim w=9.1u l=9.1u

* top-plate switches
XT1P TP P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u            ; about 0.55 kohm at VCMI, ss_cold
XT2P TP P2 GP VSS sg13_lv_nmos w=8u l=0.13u              ; in the transfer path, about 0.3 kohm
XT1N TN P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u            ; about 0.55 kohm at VCMI, ss_cold
XT2N TN P2 GN VSS sg13_lv_nmos w=8u l=0.13u              ; in the transfer path, about 0.3 kohm
* The top-plate switches close onto the virtual grounds, and their channel charge lifted
* both of them by 20 mV at every P2 rise. Dummies of the same size on P2B return it.
XT3P GP P2B GP VSS sg13_lv_nmos w=8u l=0.13u
XT3N GN P2B GN VSS sg13_lv_nmos w=8u l=0.13u

* input switches
* At ss_cold and 1.08 V both halves of a mid-rail transmission gate are near threshold,
* and 20u/40u left 2 mV of a 0.3 V step unsampled at the end of p1. Three times the
* width leaves 13 uV. The extra gate load is on P1D, whose late fall is harmless.
XS1PN BP P1D VINP VSS sg13_lv_nmos w=60u l=0.13u ng=12
XS1PP BP P1DB VINP VDD sg13_lv_pmos w=120u l=0.13u ng=24
XS1NN BN P1D VINN VSS sg13_lv_nmos w=60u l=0.13u ng=12
XS1NP BN P1DB VINN VDD sg13_lv_pmos w=120u l=0.13u ng=24

* reference switches, D = 1 puts VREFP on the VINP side
XS2PN BP DP VREFP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS2PP BP DPB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4
XS3PN BP DN VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS3PP BP DNB VREFN VDD sg13_lv_pmos w=16u l=0.13u ng=4
XS2NN BN DP VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS2NP BN DPB VREFN VDD sg13_lv_pmos w=16u l=0.13u ng=4
XS3NN BN DN VREFP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS3NP BN DNB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4

* reset, inputs to VCMI and outputs shorted so Ci keeps its common-mode charge
XR1P GP RS VCMI VSS sg13_lv_nmos w=2u l=0.13u
XR1N GN RS VCMI VSS sg13_lv_nmos w=2u l=0.13u
* The output short is wide because at 1.08 V and -40 C both halves of a mid-rail
* transmission gate are near threshold.
XR2N O1P RS O1N VSS sg13_lv_nmos w=8u l=0.13u ng=2
XR2P O1P RSB O1N VDD sg13_lv_pmos w=16u l=0.13u ng=4

* estimated wire loads, bottom plates at 8%
CW1 TP VSS 3f
CW2 TN VSS 3f
CW3 GP VSS 5f
CW4 GN VSS 5f
CW5 BP VSS 45f
CW6 BN VSS 45f
CW7 O1P VSS 85f
CW8 O1N VSS 85f
.ends int1
