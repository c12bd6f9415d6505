* gp_pre and gn_pre are both high during the pulse of an enabled cell and low otherwise.

.subckt cell_gating ph ph_n en gp_pre gn_pre vdd vss

* local register clock
* ph_n carries 4.2 um of gate a cell: this inverter, the slave's two devices that act at the capturing edge
* itself, and the master's pmos pass device and nmos feedback device. A second local inverter for those two
* took 17 fJ a cycle in every cell, idle or not, about 2.6 mW for the 64 cells at tt.
XMCKP ck_b ph_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; 4 um of local clock load
XMCKN ck_b ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; ck_b falls first at the capturing edge

* master latch, transparent while ph_n is low
XMMIN m_in ck_b en vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   ; passes a falling enable
XMMIP m_in ph_n en vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; passes a rising enable
XMMAP m_out m_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; charges the slave through its pass gate, the slow edge at ss_cold
XMMAN m_out m_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; drives the slave
XMMBP m_back m_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, a keeper
XMMBN m_back m_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, a keeper
XMMFN m_in ph_n m_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
XMMFP m_in ck_b m_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum

* slave latch, transparent while ph_n is high
XMSIN s_in ph_n m_out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; starts an enable at ph_n itself, a stage ahead of ck
XMSIP s_in ck_b m_out vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; ends an enable, the slow edge at ss_cold
XMSAP en_q s_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; 2.02 um of nand gate, rises before the next pulse
XMSAN en_q s_in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as XMSAP
XMSBP s_back en_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, a keeper
XMSBN s_back en_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, a keeper
XMSFN s_in ck_b s_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
XMSFP s_in ph_n s_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, releases s_in at the capturing edge

* nand(ph, en_q)
* the pulse starts through the nmos stack and ends through XMPA, one stage of similar strength either way
XMNA nand ph nand_mid vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98     ; next to the output, light load on ph
XMNB nand_mid en_q vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78    ; static, wider than XMNA
XMPA nand ph vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98           ; ends the pulse
XMPB nand en_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; static, holds an idle cell

* gp_pre, rises behind gn_pre and falls ahead of it
XMPP gp_pre nand vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18       ; 6.6 um driver load, slow enough to trail gn_pre
XMNP gp_pre nand vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18       ; ends the pmos pulse first

* gn_pre, rises ahead of gp_pre and falls behind it
XMPN gn_pre nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48    ; 3.44 um load, so it leads gp_pre
XMNN gn_pre nand vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; weak, so gn_pre trails gp_pre; 0.72 um at l = 0.25 left gn low through the next pulse at ss_cold

.ends cell_gating
