* clkgen: non-overlapping two-phase clock with delayed bottom-plate phases, DAC select and reset buffer
.subckt clkgen VDD VSS CLK D RST P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB PC RS RSB

* input buffer
XMBN1 CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ small gate load on the CLK pin
XMBP1 CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ 2:1 for balanced edges
XMBN2 CK CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ drives one NOR input
XMBP2 CK CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ 2:1 for balanced edges

* phase 1 gate, NOR of CKB and P2D
* The series PMOS are long on purpose. Their slow pull-up only delays the start of a phase,
* which sets the non-overlap, while the end of the phase still follows CLK through the fast NMOS.
XMN1A A1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ ends the phase, fast pull-down
XMN1B A1 P2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ feedback pull-down, same size
XMP1A A1X CKB VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1      $ long for non-overlap delay
XMP1B A1 P2D A1X VDD sg13_lv_pmos w=1u l=0.2u ng=1       $ long for non-overlap delay

* phase 1 early drivers
XMN1C B1 A1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1     $ fans out to P1, PC and the delay stage
XMP1C B1 A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1     $ 2:1 for balanced edges
XMN1D P1 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2       $ 150 fF line, sub-0.5 ns edge at ss_cold
XMP1D P1 B1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2       $ 2:1 for balanced edges
XMN1E P1B A1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      $ 150 fF line, one stage ahead of P1
XMP1E P1B A1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      $ 2:1 for balanced edges
XMN1F PC B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     $ 30 fF comparator clock
XMP1F PC B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ 2:1 for balanced edges

* phase 1 bottom-plate delay
* Only the falling edge of P1D is delayed. The long devices sit in the pull-down of C1 and the
* pull-up of E1, the two that act when P1 falls, so P1D still rises close behind P1.
XMN1G C1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1      $ long for the fall delay
XMP1G C1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ fast rise
XMN1H E1 C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     $ fast fall
XMP1H E1 C1 VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1      $ long for the fall delay
XMN1I P1D E1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      $ 150 fF line plus feedback gate
XMP1I P1D E1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      $ 2:1 for balanced edges
XMN1J P1DB C1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2     $ 150 fF line
XMP1J P1DB C1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2     $ 2:1 for balanced edges

* phase 2 gate, NOR of CK and P1D
XMN2A A2 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     $ ends the phase, fast pull-down
XMN2B A2 P1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ feedback pull-down, same size
XMP2A A2X CK VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1       $ long for non-overlap delay
XMP2B A2 P1D A2X VDD sg13_lv_pmos w=1u l=0.2u ng=1       $ long for non-overlap delay

* phase 2 early drivers
XMN2C B2 A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1     $ fans out to P2 and the delay stage
XMP2C B2 A2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1     $ 2:1 for balanced edges
XMN2D P2 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2       $ 150 fF line, sub-0.5 ns edge at ss_cold
XMP2D P2 B2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2       $ 2:1 for balanced edges
XMN2E P2B A2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      $ 150 fF line, one stage ahead of P2
XMP2E P2B A2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      $ 2:1 for balanced edges

* phase 2 bottom-plate delay
XMN2G C2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1      $ long for the fall delay
XMP2G C2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ fast rise
XMN2H E2 C2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     $ fast fall
XMP2H E2 C2 VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1      $ long for the fall delay
XMN2I P2D E2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      $ 150 fF line plus feedback and DAC gates
XMP2I P2D E2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      $ 2:1 for balanced edges
XMN2J P2DB C2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2     $ 150 fF line plus DAC gate
XMP2J P2DB C2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2     $ 2:1 for balanced edges

* DAC select, DPB = NAND(P2D, D)
XMN3A DPB P2D N3X VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ series pair, 60 fF line
XMN3B N3X D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1     $ series pair, 60 fF line
XMP3A DPB P2D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ parallel pull-up, 60 fF line
XMP3B DPB D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1     $ parallel pull-up, 60 fF line
XMN3C DP DPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1    $ 60 fF line
XMP3C DP DPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1    $ 2:1 for balanced edges

* DAC select, DN = NOR(P2DB, D)
* NOR with P2DB gives P2D AND NOT D without an inverter on D.
XMN4A DN P2DB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   $ parallel pull-down, 60 fF line
XMN4B DN D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1      $ parallel pull-down, 60 fF line
XMP4A N4X D VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2     $ series pair, 60 fF line
XMP4B DN P2DB N4X VDD sg13_lv_pmos w=2.4u l=0.13u ng=2   $ series pair, 60 fF line
XMN4C DNB DN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1    $ 60 fF line
XMP4C DNB DN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1    $ 2:1 for balanced edges

* reset buffer
XMN5A RSB RST VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ 60 fF line
XMP5A RSB RST VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1   $ 2:1 for balanced edges
XMN5B RS RSB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1    $ 60 fF line
XMP5B RS RSB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1    $ 2:1 for balanced edges

* wire load estimates on internal nets
CW1 CKB VSS 2f
CW2 CK VSS 2f
CW3 A1 VSS 2f
CW4 B1 VSS 2f
CW5 C1 VSS 2f
CW6 E1 VSS 2f
CW7 A2 VSS 2f
CW8 B2 VSS 2f
CW9 C2 VSS 2f
CW10 E2 VSS 2f
.ends clkgen
