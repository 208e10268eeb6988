* ------------------------------------------------------------------------------
* DFF_X1.spice : rising-edge D flip-flop, unhardened reference
* ------------------------------------------------------------------------------
* Each storage node is written by its own inverter through its own
* transmission gate: M from D, MN from DN, S from MN, SN from M.
.subckt DFF_X1 D CLK Q VDD VSS
* clock pair
XNC1 CLKN CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC1 CLKN CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC2 CLKP CLKN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC2 CLKP CLKN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* data inverter
XND DN D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPD DN D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* master writers, WM = D and WMN = DN
XNW1 WM DN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPW1 WM DN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNW2 WMN D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPW2 WMN D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* master passes, open while CLK is low
XNT1 M CLKN WM VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPT1 M CLKP WM VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT2 MN CLKN WMN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPT2 MN CLKP WMN VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* master keeper
XNK1 M MN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPK1 M MN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNK2 MN M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPK2 MN M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* slave writers, WS = M and WSN = MN
XNW3 WS MN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPW3 WS MN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNW4 WSN M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPW4 WSN M VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* slave passes, open while CLK is high
XNT3 S CLKP WS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPT3 S CLKN WS VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNT4 SN CLKP WSN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPT4 SN CLKN WSN VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* slave keeper
XNK3 S SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPK3 S SN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNK4 SN S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPK4 SN S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* output, Q = S
XNO Q SN VSS VSS sg13_lv_nmos w=1.32u l=0.13u ng=1 m=1
XPO Q SN VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=1 m=1
.ends DFF_X1
