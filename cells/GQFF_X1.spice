* ------------------------------------------------------------------------------
* GQFF_X1.spice : guard-gated Quatro flip-flop, C-element output
* ------------------------------------------------------------------------------
* Storage nodes MA, MB, MC, MD (master) and SA, SB, SC, SD (slave). A state
* holds {A, B, C, D} = {0, 1, 0, 1}, and B and D carry D, so Q = !CE.
* Every node has a series pull-up and a series pull-down, gated as listed in
* the catalog, and is written by its own inverter through its own NMOS pass
* device. Node k has its own clock pair, CLKN_k from CLK and CLKP_k from
* CLKN_k, for its master and slave pass devices.
.subckt GQFF_X1 D CLK Q VDD VSS
* clock pairs
XNCA CLKN_A CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPCA CLKN_A CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNPA CLKP_A CLKN_A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPPA CLKP_A CLKN_A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNCB CLKN_B CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPCB CLKN_B CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNPB CLKP_B CLKN_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPPB CLKP_B CLKN_B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNCC CLKN_C CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPCC CLKN_C CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNPC CLKP_C CLKN_C VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPPC CLKP_C CLKN_C VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNCD CLKN_D CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPCD CLKN_D CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNPD CLKP_D CLKN_D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPPD CLKP_D CLKN_D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* data inverter and master writers, WB = WD = D and WA = WC = DN
XNDN DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPDN DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNWA WA D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPWA WA D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNWB WB DN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPWB WB DN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNWC WC D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPWC WC D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNWD WD DN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPWD WD DN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* master pass devices, open while CLK is low
XNMA MA CLKN_A WA VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMB MB CLKN_B WB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMC MC CLKN_C WC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMD MD CLKN_D WD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* master latch, pull-ups then pull-downs
XPMA1 MA MD PMA VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPMA2 PMA MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPMB1 MB MC PMB VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPMB2 PMB MA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPMC1 MC MD PMC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPMC2 PMC MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPMD1 MD MC PMD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPMD2 PMD MA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNMA1 MA MB NMA VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMA2 NMA MD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMB1 MB MA NMB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMB2 NMB MC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMC1 MC MB NMC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMC2 NMC MD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMD1 MD MA NMD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNMD2 NMD MC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* slave writers, SA from MB, SB from MA, SC from MD, SD from MC
XNWSA WSA MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPWSA WSA MB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNWSB WSB MA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPWSB WSB MA VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNWSC WSC MD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPWSC WSC MD VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNWSD WSD MC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPWSD WSD MC VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* slave pass devices, open while CLK is high
XNSA SA CLKP_A WSA VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSB SB CLKP_B WSB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSC SC CLKP_C WSC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSD SD CLKP_D WSD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* slave latch
XPSA1 SA SD PSA VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPSA2 PSA SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPSB1 SB SC PSB VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPSB2 PSB SA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPSC1 SC SD PSC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPSC2 PSC SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPSD1 SD SC PSD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPSD2 PSD SA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNSA1 SA SB NSA VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSA2 NSA SD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSB1 SB SA NSB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSB2 NSB SC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSC1 SC SB NSC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSC2 NSC SD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSD1 SD SA NSD VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNSD2 NSD SC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* C-element on SB and SD, and the output inverter
XPCE1 CE SB PCE VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XPCE2 PCE SD VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XNCE1 CE SB NCE VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XNCE2 NCE SD VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XNQ Q CE VSS VSS sg13_lv_nmos w=1.32u l=0.13u ng=1 m=1
XPQ Q CE VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=1 m=1
.ends GQFF_X1
