* fixture: jelly_gm/netlist.py of commit c096c03 on cells/ota.json (schema 1); generated, do not edit; the test reads the lines after this one
* ota: trimmed weak-inversion OTA with MOS degeneration, trim DAC and CMFB
* written by jelly_gm/netlist.py from cells/ota.json; do not edit
.subckt ota VDD VSS INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* input pair and degeneration (gates of the degeneration on VCM)
XM1 OUTN INP S1 VDD sg13_hv_pmos w=120u l=1u ng=8
XM2 OUTP INN S2 VDD sg13_hv_pmos w=120u l=1u ng=8
XM3 S1 VCM S2 VDD sg13_hv_pmos w=22.5u l=1u ng=2
* PMOS mirror: reference diode, the two tails, CMFB tails
XMR PREF PREF VDD VDD sg13_hv_pmos w=4u l=10u ng=2
XMT1 S1 PREF VDD VDD sg13_hv_pmos w=8u l=10u ng=4
XMT2 S2 PREF VDD VDD sg13_hv_pmos w=8u l=10u ng=4
XMC1 CS1 PREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMC2 CS2 PREF VDD VDD sg13_hv_pmos w=2u l=10u ng=1
* CMFB pairs: output against VCM; the VCM sides feed the load diode
XMCA1 VSS OUTP CS1 VDD sg13_hv_pmos w=2u l=2u ng=1
XMCA2 NCM VCM CS1 VDD sg13_hv_pmos w=2u l=2u ng=1
XMCB1 VSS OUTN CS2 VDD sg13_hv_pmos w=2u l=2u ng=1
XMCB2 NCM VCM CS2 VDD sg13_hv_pmos w=2u l=2u ng=1
* NMOS output loads and their diode
XML1 OUTP NCM VSS VSS sg13_hv_nmos w=4u l=20u ng=4
XML2 OUTN NCM VSS VSS sg13_hv_nmos w=4u l=20u ng=4
XML3 NCM NCM VSS VSS sg13_hv_nmos w=1u l=20u ng=1
* trim DAC: k0 units always on, groups switched by TRIM0..TRIM4
XMD0 PREF VBN VSS VSS sg13_hv_nmos w=24u l=8u ng=24
XMD1 PREF VBN G1 VSS sg13_hv_nmos w=1u l=8u ng=1
XMS1 G1 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD2 PREF VBN G2 VSS sg13_hv_nmos w=2u l=8u ng=2
XMS2 G2 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD3 PREF VBN G3 VSS sg13_hv_nmos w=4u l=8u ng=4
XMS3 G3 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD4 PREF VBN G4 VSS sg13_hv_nmos w=8u l=8u ng=8
XMS4 G4 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD5 PREF VBN G5 VSS sg13_hv_nmos w=16u l=8u ng=16
XMS5 G5 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends ota
