* ota: weak-inversion OTA with MOS degeneration (gate sense_held) and CMFB; tails on PBIAS
* written by jelly_gm/netlist.py from a schema 2 cell file (jelly_gm/cell.py); do not edit
.subckt ota VDD VSS INP INN OUTP OUTN VCM PBIAS TRACK
* input pair
XM1 OUTN INP S1 VDD sg13_hv_pmos w=166.882u l=0.7886u ng=17
XM2 OUTP INN S2 VDD sg13_hv_pmos w=166.882u l=0.7886u ng=17
* degeneration M3: units in series S1 -> S2
XM3_1 S1 G3H X VDD sg13_hv_pmos w=67.1039u l=0.7886u ng=7
XM3_2 X G3H S2 VDD sg13_hv_pmos w=67.1039u l=0.7886u ng=7
* tails and CMFB tails: mirrors of the shared reference on PBIAS
XMT1 S1 PBIAS VDD VDD sg13_hv_pmos w=5.5125u l=9.3737u ng=4
XMT2 S2 PBIAS VDD VDD sg13_hv_pmos w=5.5125u l=9.3737u ng=4
XMC1 CS1 PBIAS VDD VDD sg13_hv_pmos w=1.3781u l=9.3737u ng=1
XMC2 CS2 PBIAS VDD VDD sg13_hv_pmos w=1.3781u l=9.3737u ng=1
* CMFB pairs: output against VCM; the VCM sides feed the load diode
XMCA1 VSS OUTP CS1 VDD sg13_hv_pmos w=2.2061u l=2.2061u ng=1
XMCA2 NCM VCM CS1 VDD sg13_hv_pmos w=2.2061u l=2.2061u ng=1
XMCB1 VSS OUTN CS2 VDD sg13_hv_pmos w=2.2061u l=2.2061u ng=1
XMCB2 NCM VCM CS2 VDD sg13_hv_pmos w=2.2061u l=2.2061u ng=1
* NMOS output loads and their diode
XML1 OUTP NCM VSS VSS sg13_hv_nmos w=1.8505u l=10u ng=4
XML2 OUTN NCM VSS VSS sg13_hv_nmos w=1.8505u l=10u ng=4
XML3 NCM NCM VSS VSS sg13_hv_nmos w=0.4626u l=10u ng=1
* input-CM sense: feed, shifter units, sink units
XMF1 NF1 PBIAS VDD VDD sg13_hv_pmos w=1.3781u l=9.3737u ng=1
XMF2 X PBIAS NF1 VDD sg13_hv_pmos w=1.3781u l=9.3737u ng=1
XMX1 NX1 G3 X VDD sg13_hv_pmos w=125.1615u l=0.7886u ng=13
XMX2 NX2 G3 NX1 VDD sg13_hv_pmos w=125.1615u l=0.7886u ng=13
XMX3 NX3 G3 NX2 VDD sg13_hv_pmos w=125.1615u l=0.7886u ng=13
XMX4 NX4 G3 NX3 VDD sg13_hv_pmos w=125.1615u l=0.7886u ng=13
XMX5 NX5 G3 NX4 VDD sg13_hv_pmos w=125.1615u l=0.7886u ng=13
XMX6 G3 G3 NX5 VDD sg13_hv_pmos w=125.1615u l=0.7886u ng=13
XMK1 G3 NCM NK1 VSS sg13_hv_nmos w=0.9253u l=10u ng=2
XMK2 NK1 NCM NK2 VSS sg13_hv_nmos w=0.9253u l=10u ng=2
XMK3 NK2 NCM NK3 VSS sg13_hv_nmos w=0.9253u l=10u ng=2
XMK4 NK3 NCM VSS VSS sg13_hv_nmos w=0.9253u l=10u ng=2
* hold of M3's gate: switch (TRACK high = track) and cap
XMH G3 TRACK G3H VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCH G3H VSS cap_cmim w=25.765u l=25.765u
* S1-S2 capacitor
XC12 S1 S2 cap_cmim w=2.795u l=2.795u
.ends ota
