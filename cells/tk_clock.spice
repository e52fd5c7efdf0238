.subckt tk_clock CLK RD WR CAL PCHB RD_PH WR_PH LE LE_REP TWL TSNS WEN WCK WCKB VDD VSS

* CLOCK BUFFER
XC1P CKN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC1N CKN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2P CK CKN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XC2N CK CKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC3P CKB CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XC3N CKB CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* DUMMY PHASE GATE
* Same sizes and load as the read and write phase gates below, so that the
* dummy wordline sees the same path as a real one.
XDAP DPN CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDBP DPN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDAN DPN CKB DPM VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDBN DPM VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDOP DPH DPN VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.08u pd=4.08u
XDON DPH DPN VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Sixteen row-gate inputs, lumped into one device of each type with the same gate area.
XDLN VSS DPH VSS VSS sg13_lv_nmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
XDLP VDD DPH VDD VDD sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* Estimate: the phase line runs the height of the decoder, about 35 um of Metal2.
CDPH DPH VSS 7f

* DUMMY WORDLINE
* A copy of the decoder's row gate and driver with one row's load, so that
* PCHB falls only after every wordline of the last cycle has fallen.
XWPA DWN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWPB DWN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWPP DWN DPH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWNP DWN DPH DWM1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWNA DWM1 VDD DWM2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWNB DWM2 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWOP DWL DWN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XWON DWL DWN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Sixteen read-access gates, lumped with the same gate area.
XWL VSS DWL VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* Estimate: one wordline across sixteen columns, about 42 um of Metal1.
CDWL DWL VSS 8f
XWIP DWLB DWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWIN DWLB DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PRECHARGE
* PCHB = NAND(CK, DWLB): it rises straight from the falling clock, ahead of any
* wordline, and falls only once the dummy wordline is down.
XPAP PN CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPBP PN DWLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPAN PN CK PM VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPBN PM DWLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP1P PI PN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1N PI PN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* PCHB carries seventeen precharge gates, the sense timer's 2.1 um of precharge,
* every input latch and the write enable's gate, about 30 fF, and 25 fF of the
* drawn columns' wire. Its edges stay faster than those of the first drawing,
* whose 9 um driver took 250 fF.
XP2P PCHB PI VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2N PCHB PI VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPCP PCH PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPCN PCH PCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ACCESS LATCHES, TRANSPARENT WHILE PCHB IS LOW
XLRD RD PCH PCHB RDL RDQB VDD VSS tk_latch
XLWR WR PCH PCHB WRL WRQB VDD VSS tk_latch
XLCAL CAL PCH PCHB CALL CALQB VDD VSS tk_latch

* READ AND WRITE PHASES
XRAP RPN CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRBP RPN RDL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRAN RPN CKB RPM VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRBN RPM RDL VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XROP RD_PH RPN VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.08u pd=4.08u
XRON RD_PH RPN VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

XWAP WPN CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWBP WPN WRL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWAN WPN CKB WPM VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWBN WPM WRL VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWOP2 WR_PH WPN VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.08u pd=4.08u
XWON2 WR_PH WPN VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* LATCH ENABLES
* LE = RDL & CKB & TSNS: it rises once the sense timer's bitline has crossed
* the sense trip, after the slowest cell of the row has flipped its sense
* output, and falls straight from the rising clock, ahead of the wordlines.
XEAP EN CKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XEBP EN RDL VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XECP EN TSNS VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* TSNS arrives last, so it drives the device next to the output.
XEAN EN TSNS EM1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XEBN EM1 RDL EM2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XECN EM2 CKB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* LE carries sixteen latch enables, about 17 fF, and 61 fF of the drawn columns' wire.
XEOP LE EN VDD VDD sg13_lv_pmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XEON LE EN VSS VSS sg13_lv_nmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u

* REPLICA LATCH ENABLE
* LE_REP = CKB & DWL & CALL, only in the cycles of a search, so the replica
* latch closes before PCHB falls and holds REP_Q between searches.
XQAP QN CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQBP QN DWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQCP QN CALL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQAN QN CKB QM1 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XQBN QM1 DWL QM2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XQCN QM2 CALL VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XQOP LE_REP QN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQON LE_REP QN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TIMER WORDLINE
* A copy of a row's NAND3 and driver on the read phase, so the sense
* timer's bitline discharges only in a read, and its wordline rises as
* late as a real row's.
XTPA TWN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTPB TWN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTPP TWN RD_PH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTNP TWN RD_PH TWM1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTNA TWM1 VDD TWM2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTNB TWM2 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTOP TWL TWN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XTON TWL TWN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Fourteen read-access gates, lumped with the same gate area; the sense
* timer's two stacks make up the row.
XTL VSS TWL VSS VSS sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
* Estimate: a read wordline's wire, sixteen drawn columns at 1.60 fF and
* 1 fF from the decoder to the first.
CTWL TWL VSS 26.6f

* WRITE ENABLE
* WEN = WRL & (CKN | PCHB): the bitline drivers act only in the low half of a
* write. They open at the falling edge, when the data latch holds settled
* data, four stages ahead of the write wordline, and release the bitlines as
* PCHB falls, once the wordlines are down. Opened in the high half, they would
* first drive the last write's data, so a column would swing both bitlines in
* a write of opposite data; opened with the wordline, or released before it
* falls, the written cell's pull-down would fight a bitline held high.
* WEN gates the bitline drivers of sixteen columns, 51 um of gate and their
* wire (about 100 fF).
XNAP WENN WRL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNBP WENN CKN NP1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNCP NP1 PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNAN WENN WRL NM VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNBN NM CKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNCN NM PCHB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNOP WEN WENN VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XNON WEN WENN VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* WRITE DATA LATCH CLOCK
* WCK = PCH & WR & WRL: high while the array's latches are open in a write
* cycle. WR, taken ahead of its latch, keeps WCK low as PCHB falls at the
* start of a read after a write, while WRL still holds the write.
XKAP KN PCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKBP KN WR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKCP KN WRL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKAN KN PCH KM1 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XKBN KM1 WR KM2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XKCN KM2 WRL VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* Each line carries sixteen data latches, about 7 um of gate, and its wire.
XKOP WCK KN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKON WCK KN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XKBOP WCKB WCK VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKBON WCKB WCK VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends tk_clock
