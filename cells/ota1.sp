* kemslewmod first OTA: PMOS-input folded cascode, SC CMFB, slew-rate enhancer with capacitive boost
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IB IBS EN P1 P1B P2 P2B CMC CMG SOURCEP SOURCEN SINKP SINKN

* bias diodes
XPB IB IB VDD VDD sg13_lv_pmos w=20u l=1u ng=4           ; PMOS unit is 20u/1u, 20 uA from IB
XPM VBN IB VDD VDD sg13_lv_pmos w=20u l=1u ng=4          ; one unit into the NMOS diode
XNK VBN VCN NB VSS sg13_lv_nmos w=16u l=1u ng=4          ; cascoded like the sinks, so the CMFB level matches their drains
XNB NB VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4          ; NMOS unit is 8u/2u at 10 uA

* CMFB reference
* The CMFB devices get a replica diode of their own as the level that the switched
* capacitors refresh.
XPR VBC IB VDD VDD sg13_lv_pmos w=20u l=1u ng=4          ; one unit
XNKR VBC VCN NR VSS sg13_lv_nmos w=16u l=1u ng=4         ; cascoded like the sinks
XNBR NR VBC VSS VSS sg13_lv_nmos w=8u l=1u ng=4          ; CMFB unit is 4u/1u at 10 uA

* NMOS cascode gate
* The lower device runs in triode with its gate on VCN, so the folding nodes sit about
* 0.2 V up, which leaves the sinks saturated at every corner.
XPN VCN IB VDD VDD sg13_lv_pmos w=10u l=1u ng=2          ; half unit, 10 uA
XNCD VCN VCN NX VSS sg13_lv_nmos w=8u l=1u ng=2          ; cascode density at 10 uA
XNCX NX VCN VSS VSS sg13_lv_nmos w=0.9u l=1u             ; sets the folding-node level

* PMOS cascode gate
XNP VCP VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2          ; one NMOS unit, 10 uA
XPCD VCP VCP PX VDD sg13_lv_pmos w=5u l=0.3u             ; cascode density at 10 uA
XPCX PX VCP VDD VDD sg13_lv_pmos w=1.5u l=1u             ; sets the source drain level

* tail and input pair
* The tail is held to 220 uA against 40 uA output branches. A transfer then pulls the output
* common mode down by 70 uA rather than 110 uA, and the falling output stays clear of the
* NMOS cascode's knee while the enhancer carries the slewing.
XPT TAIL IB VDD VDD sg13_lv_pmos w=220u l=1u ng=44       ; 11 units, 220 uA
XM1 F1 INP TAIL VDD sg13_lv_pmos w=110u l=0.3u ng=16     ; weak inversion for gm, 0.3u for ro at 0.25 pF
XM2 F2 INN TAIL VDD sg13_lv_pmos w=110u l=0.3u ng=16

* folding sinks, fixed and CMFB-controlled parts
XNF1 F1 VBN VSS VSS sg13_lv_nmos w=80u l=2u ng=20        ; ten units, 100 uA, 2u for ro
XNF2 F2 VBN VSS VSS sg13_lv_nmos w=80u l=2u ng=20
XNM1 F1 CMG VSS VSS sg13_lv_nmos w=16u l=1u ng=8         ; four CMFB units, near 40 uA in operation, 1u for ro
XNM2 F2 CMG VSS VSS sg13_lv_nmos w=16u l=1u ng=8

* folding-node clamps
* A slewing step cuts one output branch off, and its folding node would rise to the tail.
* Each PMOS in its own well conducts once the node is well above its resting level, so the
* node recovers sooner. At 10u/0.13u they leaked 3.7 uA at ff, 105 C and 1.08 V, and their
* conductance was the largest load on the folding nodes there (A0 46 dB). At L = 2u they stay
* off at rest, and at 10u rather than 4u they still take 0.4 ns off the settling at ss_hot.
XQ1 VSS VSS F1 F1 sg13_lv_pmos w=10u l=2u ng=2
XQ2 VSS VSS F2 F2 sg13_lv_pmos w=10u l=2u ng=2

* output branches, 40 uA each
XNC1 OUTN VCN F1 VSS sg13_lv_nmos w=32u l=1u ng=8        ; density of XNK at twice the current
XNC2 OUTP VCN F2 VSS sg13_lv_nmos w=32u l=1u ng=8
XPC1 OUTN VCP D1 VDD sg13_lv_pmos w=20u l=0.3u ng=4      ; density of XPCD at four times the current
XPC2 OUTP VCP D2 VDD sg13_lv_pmos w=20u l=0.3u ng=4
XPS1 D1 IB VDD VDD sg13_lv_pmos w=40u l=1u ng=8          ; two units, 40 uA
XPS2 D2 IB VDD VDD sg13_lv_pmos w=40u l=1u ng=8

* switched-capacitor CMFB
* With 0.5u/1u refresh switches both devices sat at threshold at ss_cold, and the refresh
* capacitors ended p2 only half recharged, so the output common mode settled 20 mV high.
* The refresh capacitors sit across the outputs in p1, so int1's integrating phase does
* not see them. The sense node CMC and the CMFB gates CMG are joined in int1, where stab1
* breaks the common-mode loop.
XCC1 OUTP CMC cap_cmim w=9.1u l=9.1u
XCC2 OUTN CMC cap_cmim w=9.1u l=9.1u
XCR1 RP1 RN1 cap_cmim w=9.1u l=9.1u
XCR2 RP2 RN2 cap_cmim w=9.1u l=9.1u
XSA1N OUTP P1 RP1 VSS sg13_lv_nmos w=2u l=0.13u          ; 2u/4u pass mid-rail at ss_cold within the phase
XSA1P OUTP P1B RP1 VDD sg13_lv_pmos w=4u l=0.13u
XSB1N CMC P1 RN1 VSS sg13_lv_nmos w=2u l=0.13u
XSB1P CMC P1B RN1 VDD sg13_lv_pmos w=4u l=0.13u
XSC1N VCM P2 RP1 VSS sg13_lv_nmos w=2u l=0.13u
XSC1P VCM P2B RP1 VDD sg13_lv_pmos w=4u l=0.13u
XSD1N VBC P2 RN1 VSS sg13_lv_nmos w=2u l=0.13u
XSD1P VBC P2B RN1 VDD sg13_lv_pmos w=4u l=0.13u
XSA2N OUTN P1 RP2 VSS sg13_lv_nmos w=2u l=0.13u
XSA2P OUTN P1B RP2 VDD sg13_lv_pmos w=4u l=0.13u
XSB2N CMC P1 RN2 VSS sg13_lv_nmos w=2u l=0.13u
XSB2P CMC P1B RN2 VDD sg13_lv_pmos w=4u l=0.13u
XSC2N VCM P2 RP2 VSS sg13_lv_nmos w=2u l=0.13u
XSC2P VCM P2B RP2 VDD sg13_lv_pmos w=4u l=0.13u
XSD2N VBC P2 RN2 VSS sg13_lv_nmos w=2u l=0.13u
XSD2P VBC P2B RN2 VDD sg13_lv_pmos w=4u l=0.13u

* enhancer bias and enable
XEI ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XEJ ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XSB IBS IBS VDD VDD sg13_lv_pmos w=2.5u l=0.5u           ; 5 uA from IBS, the unit of the enhancer
XEP IBS EN VDD VDD sg13_lv_pmos w=1u l=0.13u             ; EN low turns the tails off
XST1 S1 IBS VDD VDD sg13_lv_pmos w=15u l=0.5u ng=6      ; 30 uA, sinking half
XST2 S2 IBS VDD VDD sg13_lv_pmos w=15u l=0.5u ng=6      ; 30 uA, sourcing half

* boost capacitors
* The tail node follows the lower input in a step, so the capacitor discharges through the
* conducting device and charges the mirror gates far faster than the tail current alone could.
XCB1 S1 VSS cap_cmim w=9.1u l=9.1u
XCB2 S2 VSS cap_cmim w=9.1u l=9.1u

* enhancer input pairs
XSA A1 INN S1 VDD sg13_lv_pmos w=9u l=0.5u ng=3         ; moderate inversion puts the threshold inside the OTA's linear range
XSAB A2 INP S1 VDD sg13_lv_pmos w=9u l=0.5u ng=3
XSC B1 INN S2 VDD sg13_lv_pmos w=9u l=0.5u ng=3
XSCB B2 INP S2 VDD sg13_lv_pmos w=9u l=0.5u ng=3

* threshold reference
* The threshold sinks mirror a copy of the enhancer's own unit instead of VBN. On VBN they
* compared IBS with IB, two outputs of the bias cell, and in the slow mode, where both run
* in weak inversion, that ratio spread so far over mismatch that one sample held a half's
* output stage on at rest and its PSRR fell to 39 dB.
XPK VBT IBS VDD VDD sg13_lv_pmos w=2.5u l=0.5u           ; 5 uA, as XSB
XNT VBT VBT VSS VSS sg13_lv_nmos w=4u l=2u ng=2          ; density of the threshold sinks
XET VBT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; holds VBT at VSS while XEP holds IBS off

* threshold sinks, 0.6 of the tail
* After int1's input reverses, a pair drain falls only at its sink's current, and at 105 C
* the first mirror turns off at a lower gate voltage. The 18 uA sinks on the small gate of a
* 1:10 first mirror end slewing close to the reversal at 1.32 V and 105 C. A higher ratio
* starves the halves at ss_hot.
XTA1 A1 VBT VSS VSS sg13_lv_nmos w=14.4u l=2u ng=6      ; 18 uA
XTA2 A2 VBT VSS VSS sg13_lv_nmos w=14.4u l=2u ng=6
XTB1 B1 VBT VSS VSS sg13_lv_nmos w=14.4u l=2u ng=6
XTB2 B2 VBT VSS VSS sg13_lv_nmos w=14.4u l=2u ng=6
XEA1 A1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XEA2 A2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XEB1 B1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XEB2 B2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* sinking half, NMOS 1:10 into PMOS 1:2 into NMOS 1:2.5
* A direct 1:50 mirror hung its whole output gate on the pair drain, where the boost charge
* went into that gate and the half peaked near 130 uA. The gain now sits in a small first
* mirror, as in the sourcing half, at the cost of one fast extra pole.
* Each half's outputs are pins of their own (SINKP and SINKN here, SOURCEP and SOURCEN
* below), joined to OUTP and OUTN in int1, where the settle bench reads their currents.
XDA1 A1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; same as XDB
XDA2 A2 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNA1 E1 A1 VSS VSS sg13_lv_nmos w=5u l=0.13u            ; same gate load as XNB
XNA2 E2 A2 VSS VSS sg13_lv_nmos w=5u l=0.13u
XPV1 E1 IBS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2      ; 24 uA hold-off, as XPU
XPV2 E2 IBS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2
XPE1 E1 E1 VDD VDD sg13_lv_pmos w=2u l=0.13u             ; same density as XPD
XPE2 E2 E2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XEE1 E1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XEE2 E2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPF1 G1 E1 VDD VDD sg13_lv_pmos w=4u l=0.13u             ; 1:2 keeps the gain out of the NMOS diode
XPF2 G2 E2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XDG1 G1 G1 VSS VSS sg13_lv_nmos w=4u l=0.13u             ; up to 0.25 mA at the peak
XDG2 G2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u
* XHG1 and XHG2 pull the output gates down once the PMOS copy falls below 3 uA. Without
* them the sinking half turned off late, and int1 settled 3.6 ns later at tt.
XHG1 G1 VBN VSS VSS sg13_lv_nmos w=2.4u l=2u             ; 3 uA
XHG2 G2 VBN VSS VSS sg13_lv_nmos w=2.4u l=2u
XEG1 G1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XEG2 G2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOA1 SINKN G1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4    ; gain 50, set against overshoot at 1.32 V and 105 C
XOA2 SINKP G2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4

* sourcing half, NMOS 1:10 into PMOS 1:5
* XPU1 and XPU2 hold C1 and C2 at VDD until the NMOS mirror sinks more than 24 uA, so
* the PMOS outputs cut off sharply at the end of slewing instead of leaking in subthreshold.
XDB1 B1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDB2 B2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB1 C1 B1 VSS VSS sg13_lv_nmos w=5u l=0.13u
XNB2 C2 B2 VSS VSS sg13_lv_nmos w=5u l=0.13u
XPU1 C1 IBS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2
XPU2 C2 IBS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2
XPD1 C1 C1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XPD2 C2 C2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XEC1 C1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XEC2 C2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XOB1 SOURCEP C1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4  ; gain 50, matched to the sinking half
XOB2 SOURCEN C2 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
.ends ota1
