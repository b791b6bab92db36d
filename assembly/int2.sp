* kemslewmod second integrator with input feed-in
.subckt int2 VDD VSS O1P O1N VINP VINN VREFP VREFN VCM VCMI IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB RS RSB O2P O2N

* Cs2 from int1, Cff from the input
* Both share one top plate a side, because their top switches are the same.
XCSP TOPP BSP cap_cmim w=9.1u l=9.1u
XCSN TOPN BSN cap_cmim w=9.1u l=9.1u
XCFP TOPP BFP cap_cmim w=9.1u l=9.1u
XCFN TOPN BFN cap_cmim w=9.1u l=9.1u

* Ci2, four units a side
XCI1P VGP O2P cap_cmim w=9.1u l=9.1u
XCI2P VGP O2P cap_cmim w=9.1u l=9.1u
XCI3P VGP O2P cap_cmim w=9.1u l=9.1u
XCI4P VGP O2P cap_cmim w=9.1u l=9.1u
XCI1N VGN O2N cap_cmim w=9.1u l=9.1u
XCI2N VGN O2N cap_cmim w=9.1u l=9.1u
XCI3N VGN O2N cap_cmim w=9.1u l=9.1u
XCI4N VGN O2N cap_cmim w=9.1u l=9.1u

* top plates
XTP1 TOPP P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u         ; 0.8 V of drive at VCMI
XTN1 TOPN P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XTP2 TOPP P2 VGP VSS sg13_lv_nmos w=2u l=0.13u         ; in the loop, about 1.1 kohm
XTN2 TOPN P2 VGN VSS sg13_lv_nmos w=2u l=0.13u

* bottom plates in p1
* These pass mid-rail levels, where both devices are barely on at ss_cold and 1.08 V.
* 6u/12u is about 14 kohm exactly at mid-rail there, and the plates still track to 0.2 mV
* by the end of p1.
XSP1 BSP P1D O1P VSS sg13_lv_nmos w=6u l=0.13u ng=2
XSP2 BSP P1DB O1P VDD sg13_lv_pmos w=12u l=0.13u ng=4
XSN1 BSN P1D O1N VSS sg13_lv_nmos w=6u l=0.13u ng=2
XSN2 BSN P1DB O1N VDD sg13_lv_pmos w=12u l=0.13u ng=4
XFP1 BFP P1D VINP VSS sg13_lv_nmos w=6u l=0.13u ng=2
XFP2 BFP P1DB VINP VDD sg13_lv_pmos w=12u l=0.13u ng=4
XFN1 BFN P1D VINN VSS sg13_lv_nmos w=6u l=0.13u ng=2
XFN2 BFN P1DB VINN VDD sg13_lv_pmos w=12u l=0.13u ng=4

* references in p2, VREFP on the O1P side for D high
XRP1 BSP DP VREFP VSS sg13_lv_nmos w=1u l=0.13u         ; VREFP passes mostly through the PMOS
XRP2 BSP DPB VREFP VDD sg13_lv_pmos w=4u l=0.13u
XRP3 BSP DN VREFN VSS sg13_lv_nmos w=2u l=0.13u         ; VREFN passes mostly through the NMOS
XRP4 BSP DNB VREFN VDD sg13_lv_pmos w=1u l=0.13u
XRN1 BSN DP VREFN VSS sg13_lv_nmos w=2u l=0.13u
XRN2 BSN DPB VREFN VDD sg13_lv_pmos w=1u l=0.13u
XRN3 BSN DN VREFP VSS sg13_lv_nmos w=1u l=0.13u
XRN4 BSN DNB VREFP VDD sg13_lv_pmos w=4u l=0.13u

* feed-in bottoms shorted in p2
XFS1 BFP P2D BFN VSS sg13_lv_nmos w=12u l=0.13u ng=4     ; mid-rail and inside the p2 loop, twice the p1 gates
XFS2 BFP P2DB BFN VDD sg13_lv_pmos w=24u l=0.13u ng=8

* reset
XZP VGP RS VCMI VSS sg13_lv_nmos w=2u l=0.13u           ; absorbs the p2 charge while reset
XZN VGN RS VCMI VSS sg13_lv_nmos w=2u l=0.13u
XZO1 O2P RS O2N VSS sg13_lv_nmos w=4u l=0.13u ng=2      ; must hold the outputs together against the OTA offset
XZO2 O2P RSB O2N VDD sg13_lv_pmos w=8u l=0.13u ng=4

* loop-gain probes, 0 V
* Stability benches set their ac magnitude. They are plain wires in every transient.
VLGP AINN VGP 0
VLGN AINP VGN 0

* The O1P-side virtual ground drives the inverting input, so O2P rises with O1P.
XAMP VDD VSS AINP AINN O2P O2N VCM IB2 P1 P1B P2 P2B ota2

* estimated wire loads, with 10 fF for each bottom plate
CW1 TOPP VSS 3f
CW2 TOPN VSS 3f
CW3 BSP VSS 13f
CW4 BSN VSS 13f
CW5 BFP VSS 13f
CW6 BFN VSS 13f
CW7 VGP VSS 5f
CW8 VGN VSS 5f
CW9 O2P VSS 45f
CW10 O2N VSS 45f
.ends int2
