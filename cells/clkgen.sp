* kemslewmod clock generator with non-overlapping phases, bottom-plate copies and DAC select
.subckt clkgen VDD VSS CLK D RST P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB PC RS RSB

* phase 1 gate, NAND of CLK and P2B
* Both phase gates take CLK straight from the pin, so P1 ends two gates after the CLK fall.
* The slow series NMOS only delay the start of p1, which sets that non-overlap, while the
* end of p1 follows CLK through one fast PMOS.
XMP1A M1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1      ; ends the phase
XMP1B M1 P2B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1      ; feedback, same size
XMN1A M1 CLK N1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1       ; slow start for non-overlap
XMN1B N1 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1      ; slow start for non-overlap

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

* phase 2 gate, NOR of CLK and P1
* The start of p2 is the start of the transfer, so its gap is made by long PMOS, whose delay
* spreads less from ff_cold to ss_hot than that of long NMOS (2.3 against 2.7 times).
* Each phase waits for the other's early line only. The reference switches close with P2,
* so the gap must also cover P1D's fall behind P1, which it does by 0.11 ns at ff_cold.
XMN2A N2 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; ends the phase
XMN2B N2 P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; feedback, same size
XMP2A N2X CLK VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1      ; long for non-overlap
XMP2B N2 P1 N2X VDD sg13_lv_pmos w=1u l=0.3u ng=1       ; long for non-overlap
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

* DAC select
* Each reference line starts with P2 (from M2T and B2, one gate from the phase 2 NOR) and ends
* with P2D (from U2 and T2T), so the transfer starts as soon as the top plates close while the
* bottom plates still open after them. D only moves in p1, while M2T and U2 are high and B2 and
* T2T are low, which holds every gate output.
XMN3A DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; local complement of D
XMP3A DB D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; 2:1 for equal edges
XMN3B DP M2T N3A VSS sg13_lv_nmos w=1.6u l=0.13u ng=1    ; DP = NOT((M2T and U2) or DB), 60 fF line
XMN3C N3A U2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMN3D DP DB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP3B N3X DB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2      ; series pull-up
XMP3C DP M2T N3X VDD sg13_lv_pmos w=3u l=0.13u ng=2      ; starts the line
XMP3D DP U2 N3X VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMN3E DPB B2 N3Y VSS sg13_lv_nmos w=1.6u l=0.13u ng=1    ; DPB = NOT((B2 or T2T) and D), starts the line
XMN3F DPB T2T N3Y VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMN3G N3Y D VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1     ; series pull-down
XMP3E DPB B2 N3Z VDD sg13_lv_pmos w=3.2u l=0.13u ng=2    ; 60 fF line
XMP3F N3Z T2T VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2
XMP3G DPB D VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMN4B DN M2T N4A VSS sg13_lv_nmos w=1.6u l=0.13u ng=1    ; DN = NOT((M2T and U2) or D), 60 fF line
XMN4C N4A U2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMN4D DN D VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP4B N4X D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2       ; series pull-up
XMP4C DN M2T N4X VDD sg13_lv_pmos w=3u l=0.13u ng=2      ; starts the line
XMP4D DN U2 N4X VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMN4E DNB B2 N4Y VSS sg13_lv_nmos w=1.6u l=0.13u ng=1    ; DNB = NOT((B2 or T2T) and DB), starts the line
XMN4F DNB T2T N4Y VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMN4G N4Y DB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1    ; series pull-down
XMP4E DNB B2 N4Z VDD sg13_lv_pmos w=3.2u l=0.13u ng=2    ; 60 fF line
XMP4F N4Z T2T VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2
XMP4G DNB DB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1

* reset buffer
XMN5A RSB RST VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   ; 60 fF line
XMP5A RSB RST VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1   ; 2:1 for equal edges
XMN5B RS RSB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1    ; 60 fF line
XMP5B RS RSB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1    ; 2:1 for equal edges

* estimated wire loads
CW1 N2 VSS 1f
CW4 M1 VSS 2f
CW5 B1 VSS 3f
CW6 M1T VSS 2f
CW7 S1 VSS 1f
CW8 T1 VSS 2f
CW9 U1 VSS 2f
CW10 T1T VSS 2f
CW12 M2 VSS 2f
CW13 B2 VSS 2f
CW14 M2T VSS 2f
CW15 S2 VSS 1f
CW16 T2 VSS 2f
CW17 U2 VSS 3f
CW18 T2T VSS 3f
CW19 DB VSS 2f
.ends clkgen
