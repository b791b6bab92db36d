* kemslewmod second OTA, PMOS-input folded cascode with switched-capacitor CMFB
.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B

* PMOS bias, 2.5 uA a 4u/1u unit
XPB IB IB VDD VDD sg13_lv_pmos w=16u l=1u ng=4           ; master diode, 4 units for IB
XPT TAIL IB VDD VDD sg13_lv_pmos w=112u l=1u ng=28       ; 28 units, 70 uA tail
XPF1 VBN IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1         ; 1 unit feeds the NMOS bias
XPF2 VCN IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1         ; 1 unit feeds the NMOS cascode bias

* NMOS bias, 2.5 uA a 2u/1u unit
XNB VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1          ; sink reference, also the CMFB level

* cascode bias
* Each is a self-cascode pair: a diode at the cascode density over a much weaker device on the
* same gate. The drop across the weak device follows the current, so the sinks and sources stay
* near saturation in both modes (sink drains at 0.17 to 0.26 V in fast mode, 0.08 V and up in slow).
XNA VCN VCN XN VSS sg13_lv_nmos w=2.4u l=0.5u ng=1      ; cascode density
XNW XN VCN VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1         ; about 25 times weaker
XNF VCP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1          ; 1 unit pulls the PMOS cascode bias
XPA VCP VCP XP VDD sg13_lv_pmos w=2.4u l=0.3u ng=1      ; cascode density
XPW XP VCP VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1         ; about 10 times weaker

* input pair
XIP FOLDN INP TAIL VDD sg13_lv_pmos w=56u l=0.2u ng=28    ; wide for weak-inversion gm
XIN FOLDP INN TAIL VDD sg13_lv_pmos w=56u l=0.2u ng=28

* folded branches
XSP FOLDP CMC VSS VSS sg13_lv_nmos w=56u l=1u ng=28      ; 28 units, 70 uA, long for output resistance
XSN FOLDN CMC VSS VSS sg13_lv_nmos w=56u l=1u ng=28
XKP OUTP VCN FOLDP VSS sg13_lv_nmos w=34u l=0.5u ng=17   ; L for gain, the folding pole stays far out
XKN OUTN VCN FOLDN VSS sg13_lv_nmos w=34u l=0.5u ng=17
XQP OUTP VCP UPP VDD sg13_lv_pmos w=34u l=0.3u ng=17
XQN OUTN VCP UPN VDD sg13_lv_pmos w=34u l=0.3u ng=17
XUP UPP IB VDD VDD sg13_lv_pmos w=56u l=1u ng=14        ; 14 units, half the tail, for full slewing
XUN UPN IB VDD VDD sg13_lv_pmos w=56u l=1u ng=14

* CMFB sense capacitors
XCCP CMD OUTP cap_cmim w=9.1u l=9.1u
XCCN CMD OUTN cap_cmim w=9.1u l=9.1u

* DC path for the sense node
* Without it the node has only gates and capacitors, and the operating point does not converge.
* The device sits at VGS = 0 and passes well under 1 nA, far less than the refresh.
XLK CMD VBN VBN VSS sg13_lv_nmos w=0.15u l=1u ng=1       ; minimum, a leak path only

* loop-gain probe, 0 V
* Stability benches set its ac magnitude. It is a plain wire in every transient.
VLGC CMC CMD 0

* CMFB switched capacitors
* They sample VCM against VBN in p2 and are placed across the sense capacitors in p1,
* so the integrating phase sees only the sense capacitors.
XCSP SGP SWP cap_cmim w=9.1u l=9.1u
XCSN SGN SWN cap_cmim w=9.1u l=9.1u
XWP1 SWP P2 VCM VSS sg13_lv_nmos w=2u l=0.13u            ; mid-rail, 60 kohm at ss_cold is enough here
XWP2 SWP P2B VCM VDD sg13_lv_pmos w=4u l=0.13u
XWP3 SGP P2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u          ; NMOS alone at the bias level
XWP4 SWP P1 OUTP VSS sg13_lv_nmos w=2u l=0.13u
XWP5 SWP P1B OUTP VDD sg13_lv_pmos w=4u l=0.13u
XWP6 SGP P1 CMD VSS sg13_lv_nmos w=0.5u l=0.13u
XWN1 SWN P2 VCM VSS sg13_lv_nmos w=2u l=0.13u
XWN2 SWN P2B VCM VDD sg13_lv_pmos w=4u l=0.13u
XWN3 SGN P2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u
XWN4 SWN P1 OUTN VSS sg13_lv_nmos w=2u l=0.13u
XWN5 SWN P1B OUTN VDD sg13_lv_pmos w=4u l=0.13u
XWN6 SGN P1 CMD VSS sg13_lv_nmos w=0.5u l=0.13u

* estimated wire loads, with 10 fF for each bottom plate
CW1 TAIL VSS 5f
CW2 FOLDP VSS 3f
CW3 FOLDN VSS 3f
CW4 UPP VSS 2f
CW5 UPN VSS 2f
CW6 OUTP VSS 15f
CW7 OUTN VSS 15f
CW8 CMD VSS 4f
CW9 SGP VSS 2f
CW10 SGN VSS 2f
CW11 SWP VSS 12f
CW12 SWN VSS 12f
CW13 VBN VSS 3f
CW14 VCN VSS 3f
CW15 VCP VSS 3f
CW16 XN VSS 2f
CW17 XP VSS 2f
CW18 IB VSS 5f
.ends ota2
