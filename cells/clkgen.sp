* kemslewmod clock generator with non-overlapping phases, bottom-plate copies and DAC select
.subckt clkgen VDD VSS CLK D RST P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB PC RS RSB

* input buffer
XMBN1 CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; small load on the CLK pin
XMBP1 CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; 2:1 for equal edges
XMBN2 CK CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; drives one NOR input
XMBP2 CK CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; 2:1 for equal edges

* phase 1 gate, NOR of CKB and P2
* The series PMOS are long on purpose. Their slow pull-up only delays the start of the phase,
* which sets the non-overlap, while the end of the phase follows CLK through the fast NMOS.
XMN1A N1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; ends the phase
XMN1B N1 P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; feedback, same size
XMP1A N1X CKB VDD VDD sg13_lv_pmos w=1u l=0.35u ng=1      ; long for non-overlap
XMP1B N1 P2 N1X VDD sg13_lv_pmos w=1u l=0.35u ng=1       ; long for non-overlap
XMN1C M1 N1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; sharpens the slow NOR edge
XMP1C M1 N1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; 2:1 for equal edges

* phase 1 early lines
* P1B goes through an inverter and P1 through an always-on transmission gate, so the two
* driver inputs switch together and the complement tracks its phase.
XMN1D B1 M1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1     ; also loaded by the delay stage
XMP1D B1 M1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1     ; 2:1 for equal edges
XMN1E M1T VDD M1 VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; delay match for the inverter
XMP1E M1T VSS M1 VDD sg13_lv_pmos w=2u l=0.13u ng=1      ; delay match for the inverter
XMN1F P1 M1T VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 150 fF line, edge under 0.5 ns at ss
XMP1F P1 M1T VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; 2:1 for equal edges
XMN1G P1B B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 150 fF line, edge under 0.5 ns at ss
XMP1G P1B B1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; 2:1 for equal edges
XMN1H PC M1T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; 30 fF comparator clock
XMP1H PC M1T VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; 2:1 for equal edges

* phase 1 bottom-plate delay
* Only the rise of S1 is slow, so P1D ends late and still starts close behind P1.
XMN1I S1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; fast fall
XMP1I S1 B1 VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1      ; long for the rise delay
XMN1J T1 S1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; sharpens the slow edge
XMP1J T1 S1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; 2:1 for equal edges

* phase 1 late lines
XMN1K U1 T1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1     ; P1D pre-driver
XMP1K U1 T1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1     ; 2:1 for equal edges
XMN1L T1T VDD T1 VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; delay match for the inverter
XMP1L T1T VSS T1 VDD sg13_lv_pmos w=2u l=0.13u ng=1      ; delay match for the inverter
XMN1M P1D U1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4      ; 400 fF line with the wide input gates
XMP1M P1D U1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4      ; 2:1 for equal edges
XMN1N P1DB T1T VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4    ; 400 fF line with the wide input gates
XMP1N P1DB T1T VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4    ; 2:1 for equal edges

* phase 2 gate, NOR of CK and P1
* Each phase waits for the other's early line only. P2 may close while P1D still holds the
* bottom plates on the input, which moves no charge because the top plate sits at VCMI, and
* the references connect on P2D, after P1D has fallen. This took 0.5 ns off the start of the
* transfer at ss_cold.
XMN2A N2 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; ends the phase
XMN2B N2 P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; feedback, same size
XMP2A N2X CK VDD VDD sg13_lv_pmos w=1u l=0.35u ng=1       ; long for non-overlap
XMP2B N2 P1 N2X VDD sg13_lv_pmos w=1u l=0.35u ng=1       ; long for non-overlap
XMN2C M2 N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; sharpens the slow NOR edge
XMP2C M2 N2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; 2:1 for equal edges

* phase 2 early lines
XMN2D B2 M2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1     ; also loaded by the delay stage
XMP2D B2 M2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1     ; 2:1 for equal edges
XMN2E M2T VDD M2 VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; delay match for the inverter
XMP2E M2T VSS M2 VDD sg13_lv_pmos w=2u l=0.13u ng=1      ; delay match for the inverter
XMN2F P2 M2T VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 150 fF line, edge under 0.5 ns at ss
XMP2F P2 M2T VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; 2:1 for equal edges
XMN2G P2B B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 150 fF line, edge under 0.5 ns at ss
XMP2G P2B B2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; 2:1 for equal edges

* phase 2 bottom-plate delay
XMN2I S2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; fast fall
XMP2I S2 B2 VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1      ; long for the rise delay
XMN2J T2 S2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     ; sharpens the slow edge, larger for the DAC fan-out
XMP2J T2 S2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1       ; 2:1 for equal edges

* phase 2 late lines
XMN2K U2 T2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     ; P2D and DAC NOR pre-driver
XMP2K U2 T2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1       ; 2:1 for equal edges
XMN2L T2T VDD T2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1    ; delay match for the inverter
XMP2L T2T VSS T2 VDD sg13_lv_pmos w=3u l=0.13u ng=1      ; delay match for the inverter
XMN2M P2D U2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 150 fF line plus the feedback gate
XMP2M P2D U2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; 2:1 for equal edges
XMN2N P2DB T2T VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2    ; 150 fF line
XMP2N P2DB T2T VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2    ; 2:1 for equal edges

* DAC select, one gate from U2 or T2T like the P2D lines, so all of them end together
* D only moves while U2 is high and T2T is low, which holds every gate output.
XMN3A DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; local complement of D
XMP3A DB D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; 2:1 for equal edges
XMN3B DP U2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1     ; DP = NOR(U2, DB), 60 fF line
XMN3C DP DB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1     ; parallel pull-down
XMP3B N3X DB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2      ; series pull-up
XMP3C DP U2 N3X VDD sg13_lv_pmos w=3u l=0.13u ng=2       ; series pull-up, switching device at the output
XMN3D DPB T2T N3Y VSS sg13_lv_nmos w=1.6u l=0.13u ng=1   ; DPB = NAND(T2T, D), switching device at the output
XMN3E N3Y D VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1     ; series pull-down
XMP3D DPB T2T VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1   ; parallel pull-up, 60 fF line
XMP3E DPB D VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1     ; parallel pull-up
XMN4B DN U2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1     ; DN = NOR(U2, D), 60 fF line
XMN4C DN D VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1      ; parallel pull-down
XMP4B N4X D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2       ; series pull-up
XMP4C DN U2 N4X VDD sg13_lv_pmos w=3u l=0.13u ng=2       ; series pull-up, switching device at the output
XMN4D DNB T2T N4Y VSS sg13_lv_nmos w=1.6u l=0.13u ng=1   ; DNB = NAND(T2T, DB), switching device at the output
XMN4E N4Y DB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1    ; series pull-down
XMP4D DNB T2T VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1   ; parallel pull-up, 60 fF line
XMP4E DNB DB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1    ; parallel pull-up

* reset buffer
XMN5A RSB RST VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   ; 60 fF line
XMP5A RSB RST VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1   ; 2:1 for equal edges
XMN5B RS RSB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1    ; 60 fF line
XMP5B RS RSB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1    ; 2:1 for equal edges

* estimated wire loads
CW1 CKB VSS 2f
CW2 CK VSS 2f
CW3 N1 VSS 1f
CW4 M1 VSS 2f
CW5 B1 VSS 3f
CW6 M1T VSS 2f
CW7 S1 VSS 1f
CW8 T1 VSS 2f
CW9 U1 VSS 2f
CW10 T1T VSS 2f
CW11 N2 VSS 1f
CW12 M2 VSS 2f
CW13 B2 VSS 2f
CW14 M2T VSS 2f
CW15 S2 VSS 1f
CW16 T2 VSS 2f
CW17 U2 VSS 3f
CW18 T2T VSS 3f
CW19 DB VSS 2f
.ends clkgen
