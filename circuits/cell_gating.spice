* gp_pre and gn_pre are both high during the pulse of an enabled cell and low otherwise.

.subckt cell_gating ph ph_n en gp_pre gn_pre vdd vss

* local register clock
* ph_n carries 5.58 um of gate a cell: this inverter, the slave's two devices that act at the capturing edge
* itself, and the master's pmos pass device and nmos feedback device. A second local inverter for those two
* took 17 fJ a cycle in every cell, idle or not, about 2.6 mW for the 64 cells at tt.
XMCKP ck_b ph_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; 4 um of local clock load
XMCKN ck_b ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; ck_b falls first at the capturing edge

* master latch, transparent while ph_n is low
XMMIN m_in ck_b en vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   ; passes a falling enable
XMMIP m_in ph_n en vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; passes a rising enable, wide so that one that comes late in the pulse is still taken
XMMAP m_out m_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; charges the slave through its pass gate, the slow edge at ss_cold
XMMAN m_out m_in vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives the slave; m_out must settle before ph_n rises
XMMBP m_back m_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, a keeper
XMMBN m_back m_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, a keeper
XMMFN m_in ph_n m_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
XMMFP m_in ck_b m_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum

* slave latch, transparent while ph_n is high
XMSIN s_in ph_n m_out vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; starts an enable at ph_n itself, a stage ahead of ck
XMSIP s_in ck_b m_out vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; ends an enable, the slow edge at ss_cold
XMSAP en_q s_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; 2.02 um of nand gate; at ss_cold en_q rises after the next pulse starts, and each ps of its rise is a ps of that pulse
XMSAN en_q s_in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; ends an enable
XMSBP s_back en_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, a keeper
XMSBN s_back en_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, a keeper
XMSFN s_in ck_b s_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
XMSFP s_in ph_n s_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, releases s_in at the capturing edge

* nand(ph, en_q)
* the pulse starts through the nmos stack and ends through XMPA, which already takes the 1.2 um that ph may
* carry, so the two inverters after it are kept to 3.09 um of gate.
XMNA nand ph nand_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; low vt, better matched than a standard nmos of this size
XMNB nand_mid en_q vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78        ; static, wider than XMNA
XMPA nand ph vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98               ; ends the pulse
XMPB nand en_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; static, holds an idle cell

* gp_pre, rises behind gn_pre and falls ahead of it
* XMPP is narrow for its load on purpose. At cold and low supply it delays the pulse start about as much as
* the pmos of the nand and of the final driver delay the pulse end. A wider one lets the pmos-gate pulse move
* with temperature, and a narrower one lets its own threshold mismatch dominate.
XMPP gp_pre nand vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78          ; pulse start against the 6.6 um driver
XMNP gp_pre nand vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38        ; low vt, trips early on the nand rise and ends the pmos pulse first

* gn_pre, rises ahead of gp_pre and falls behind it
XMPN gn_pre nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98            ; 3.44 um load, leads gp_pre by about 10 ps
XMNN gn_pre nand vss vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46       ; weaker than XMNP for its load, so gn_pre trails gp_pre

.ends cell_gating
