.subckt sdm_rep vref vcm code4 code3 code2 code1 code0 rst int cmpclk cmp_cal ibr en vdd vss
XCTL rst int cmpclk en code4 code3 code2 code1 code0 rstl rstb s1on s1onb intd intdb s5on s5onb ckg enl enb
+ c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss sdm_rep_ctl ; pin inverters, switch phases, window delay
XOTA gp gn vop von vcms vcm ibr enl enb vdd vss sdm_rep_ota ; OTAr
XNET vref sp sn gp gn vop von vcms rstl rstb s1on s1onb intd intdb s5on s5onb enl enb
+ c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss sdm_rep_net ; Rr, ladder, switches, CM sense, Cr bank
XCMP vop von ckg cmp_cal enb vdd vss sdm_rep_cmp ; StrongARM and SR latch on the held outputs
.ends sdm_rep

* OTAr, the topology of OTA1 and OTA2. GBW about 50 MHz so that 1/(wu T1) stays below 0.3 % of the time constant.
.subckt sdm_rep_ota inp inn outp outn vcms vcm ib enl enb vdd vss
XMB pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=9.16u pd=0.58u                                          ; diode master, 2.5 uA; W/L 8 keeps Vsg near 0.45 V so the tail keeps headroom at ss_1v08_0c
XMS ib enb pb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                                       ; series switch to the port: en = 0 cuts the reference's sink current (off <= 1 uA)
XMT tail pb vdd vdd sg13_lv_pmos w=48u l=1u ng=12 as=8.12p ad=6.96p ps=12.06u pd=3.48u                                     ; tail 15 uA = 6 x master, same L for matching
XM1 x1p inp tail tail sg13_lv_pmos w=60u l=0.5u ng=6 as=11.6p ad=8.7p ps=22.32u pd=1.74u                                   ; input pair, W/L 120 in weak inversion: gm about 170 uS at 7.5 uA; 30 um2: offset against Cgs on the summing node
XM2 x1n inn tail tail sg13_lv_pmos w=60u l=0.5u ng=6 as=11.6p ad=8.7p ps=22.32u pd=1.74u                                   ; matched to M1
XMK1 x1p pb vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u                                    ; start-up kick 0.25 uA: with the pair cut off (gates near vdd) it turns M5 on and pulls the outputs down
XMK2 x1n pb vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u                                    ; matched to XMK1 (common mode only)
XM3 x1p vcmc vss vss sg13_lv_nmos w=6u l=2u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u                                     ; first-stage load 7.5 uA, 3 x MC3; 12 um2 at L = 2 um: its offset, times gm3/gm1 (about 0.3), stays below the pair's
XM4 x1n vcmc vss vss sg13_lv_nmos w=6u l=2u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u                                     ; matched to M3
XM5 outp x1p vss vss sg13_lv_nmos w=20u l=1u ng=4 as=4.35p ad=2.9p ps=11.74u pd=1.16u                                      ; second stage 25 uA, gm about 400 uS puts the output pole well above the loop unity gain; L = 1 um for gain
XM6 outn x1n vss vss sg13_lv_nmos w=20u l=1u ng=4 as=4.35p ad=2.9p ps=11.74u pd=1.16u                                      ; matched to M5
XM7 outp pb vdd vdd sg13_lv_pmos w=80u l=1u ng=20 as=12.76p ad=11.6p ps=14.38u pd=5.8u                                     ; second-stage current source, 25 uA = 10 x master
XM8 outn pb vdd vdd sg13_lv_pmos w=80u l=1u ng=20 as=12.76p ad=11.6p ps=14.38u pd=5.8u                                     ; matched to M7
XRZP x1p zp vss rppd w=1u l=23u b=0                                                                                        ; nulling R about 6 kOhm: moves the Miller zero into the left half plane
XRZN x1n zn vss rppd w=1u l=23u b=0                                                                                        ; matched to XRZP
XCCP zp outp cap_cmim w=18.2u l=18.2u                                                                                      ; Cc 0.5 pF: GBW = gm1/(2 pi Cc) about 50 MHz; bottom plate on the output
XCCN zn outn cap_cmim w=18.2u l=18.2u                                                                                      ; matched to XCCP
XMCT ctail pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=9.74u pd=1.16u                                     ; CMFB tail 5 uA = 2 x master
XMC1 vcmc vcms ctail ctail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=9.16u pd=0.58u                               ; CMFB pair, sense side: output CM up lowers vcmc
XMC2 cd2 vcm ctail ctail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=9.16u pd=0.58u                                 ; CMFB pair, reference side (vcm on a gate only)
XMC3 vcmc vcmc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                     ; CMFB diode 2.5 uA, master of M3/M4 (a third of their size)
XMC4 cd2 cd2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                       ; CMFB diode, balances MC3
XMOB pb enl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                     ; off: PMOS mirror gates to vdd
XMOC vcmc enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                               ; off: load mirror gate to vss
XMOP x1p enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                ; off: second-stage gate to vss
XMON x1n enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                ; off: second-stage gate to vss
XMOD cd2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                ; off: CMFB diode to vss
XMOGP outp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                               ; off: output to vss (with it vcms and the reset dividers); not to vcm, whose start-up it would slow
XMOGN outn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                               ; matched to XMOGP
.ends sdm_rep_ota

* Rr, the preload ladder, the gate switches that make the OTA a buffer in reset, and the bank sides.
* Polarity: Cp (bank p) between sp and von, Cn between sn and vop; OTA inp = gp, inn = gn.
.subckt sdm_rep_net vref sp sn gp gn vop von vcms rstl rstb s1on s1onb intd intdb s5on s5onb enl enb
+ c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss
XRRP0 rpf rp1 vss rppd w=1u l=37.76u b=9                                                                                   ; Rr p side: 4 x sdm_int1's 100 kOhm Rin unit (same geometry for ratio tracking)
XRRP1 rp1 rp2 vss rppd w=1u l=37.76u b=9                                                                                   ; Rr p side: 4 x sdm_int1's 100 kOhm Rin unit (same geometry for ratio tracking)
XRRP2 rp2 rp3 vss rppd w=1u l=37.76u b=9                                                                                   ; Rr p side: 4 x sdm_int1's 100 kOhm Rin unit (same geometry for ratio tracking)
XRRP3 rp3 rp vss rppd w=1u l=37.76u b=9                                                                                    ; Rr p side: 4 x sdm_int1's 100 kOhm Rin unit (same geometry for ratio tracking)
XRRPS rpf enl vref vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=11.16u pd=0.58u                                 ; far-end switch of Rr p side, opens with en = 0 (Ron a few 100 Ohm, < 0.1 % of Rr)
XRRNS rnf enl vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=11.16u pd=0.58u                                  ; far-end switch of Rr n side, the same device
XRRN0 rnf rn1 vss rppd w=1u l=37.76u b=9                                                                                   ; Rr n side, matched to the p side
XRRN1 rn1 rn2 vss rppd w=1u l=37.76u b=9                                                                                   ; Rr n side, matched to the p side
XRRN2 rn2 rn3 vss rppd w=1u l=37.76u b=9                                                                                   ; Rr n side, matched to the p side
XRRN3 rn3 rn vss rppd w=1u l=37.76u b=9                                                                                    ; Rr n side, matched to the p side
XRCP vop vcms vss rppd w=0.5u l=97.76u b=19                                                                                ; OTA's CM sense 1 MOhm (sdm_int1's geometry): light differential load; here so the stability bench can open the CM loop at the OTA outputs
XRCN von vcms vss rppd w=0.5u l=97.76u b=19                                                                                ; matched to XRCP
XCCMP vop vcms cap_cmim w=11.5u l=11.5u                                                                                    ; CM sense bypass 0.2 pF: the sense node's pole (1 MOhm/2 on its gate load) would cost the CM loop its margin
XCCMN von vcms cap_cmim w=11.5u l=11.5u                                                                                    ; matched to XCCMP
* window switches (summing-node side) and parking switches of the Rr near ends
XS4PN rp intd sp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                    ; window TG NMOS: Ron a few kOhm against 400 kOhm
XS4PP rp intdb sp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                   ; window TG PMOS
XS4NN rn intd sn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                    ; matched to XS4PN
XS4NP rn intdb sn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                   ; matched to XS4PP
XS5PN rp s5on lvm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                   ; park TG NMOS: near end at vref/2 outside the window (body charge kept)
XS5PP rp s5onb lvm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                  ; park TG PMOS
XS5NN rn s5on lvm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                   ; matched to XS5PN
XS5NP rn s5onb lvm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                  ; matched to XS5PP
XPKP sp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                 ; off: summing node (and gp through S1) to vss, as the outputs: both plates of Cr fall together at ready, so no charge reaches lvm and vref
XPKN sn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                 ; matched to XPKP
* preload ladder on vref: lvn - lvp = vth, lvm = vref/2 (the summing nodes' common mode)
XRLA1 vref lvn vss rppd w=1u l=20.5u b=0                                                                                   ; Ra about 4.2 kOhm: tap impedance settles the preload in a few ns
XRLB1 lvn lvm vss rppd w=1u l=54u b=3                                                                                      ; Rb/2 about 56 kOhm; ratio Rb/(2 Ra + Rb) sets vth
XRLB2 lvm lvp vss rppd w=1u l=54u b=3                                                                                      ; Rb/2, matched to XRLB1
XRLA2 lvp lbot vss rppd w=1u l=20.5u b=0                                                                                   ; Ra, matched to XRLA1
XMLS lbot enl vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=11.74u pd=1.16u                                  ; ladder foot switch, en = 0 opens it; Ron about 50 Ohm (0.04 % of the ladder)
XS2PN sp rstl lvp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; preload TG NMOS: sp to lvp in reset
XS2PP sp rstb lvp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; preload TG PMOS
XS2NN sn rstl lvn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; preload TG NMOS: sn to lvn in reset
XS2NP sn rstb lvn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; preload TG PMOS
* OTA gate switches: S1 joins gate and summing node outside reset; in reset S3 feeds each gate from a divider
* on the opposite output (beta = Rg/(Rf+Rg) = 0.4): DM feedback with the gates at 0.4 vcm, near their 0.25 V
* level in the window, so the PMOS pair and its tail keep their operating point in both phases
XS1PN sp s1on gp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                    ; S1 TG NMOS (summing node near 0.25 V)
XS1PP sp s1onb gp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                   ; S1 TG PMOS
XS1NN sn s1on gn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                    ; matched to XS1PN
XS1NP sn s1onb gn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                   ; matched to XS1PP
XRFP von fp vss rppd w=1u l=46u b=9                                                                                        ; Rf about 120 kOhm: divider top (von to fp)
XRGP fp fgp vss rppd w=1u l=30.5u b=9                                                                                      ; Rg about 80 kOhm: divider foot, beta 0.4
XRFN vop fn vss rppd w=1u l=46u b=9                                                                                        ; matched to XRFP
XRGN fn fgn vss rppd w=1u l=30.5u b=9                                                                                      ; matched to XRGP
XMFP fgp rstl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; divider foot switch: the divider draws current (3 uA) only in reset
XMFN fgn rstl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; matched to XMFP
XS3PN gp rstl fp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                    ; S3 TG NMOS: gp to the von divider in reset (gp inverts to von)
XS3PP gp rstb fp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                    ; S3 TG PMOS
XS3NN gn rstl fn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                    ; matched to XS3PN
XS3NP gn rstb fn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                    ; matched to XS3PP
XBP sp von lvm c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss sdm_rep_bank ; Cp: sp to von
XBN sn vop lvm c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss sdm_rep_bank ; Cn: sn to vop
.ends sdm_rep_net

* One side of the Cr bank: Cu = 50.4 fF (5.74 um square) = Cnom/62, Cfix = 46 Cu. An off unit's top plate is
* parked at vref/2 (lvm, the summing nodes' DC level here), so its off gate sees no Vds.
.subckt sdm_rep_bank s out park c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss
* One cap_cmim instance a unit, so that each unit draws its own mismatch. The kit's cap_cmim puts its internal
* node (55 mOhm) on its first pin, and the whole-chip decks' cshunt puts 1 fF on every node: the first pin is the
* OTA output, where 77 fF a side leave the held output as it is; on the summing node they moved the search one
* code low (doc/notes/search-code-one-low.md).
XCF_1 out s cap_cmim w=5.74u l=5.74u                         ; Cfix = 46 Cu
XCF_2 out s cap_cmim w=5.74u l=5.74u
XCF_3 out s cap_cmim w=5.74u l=5.74u
XCF_4 out s cap_cmim w=5.74u l=5.74u
XCF_5 out s cap_cmim w=5.74u l=5.74u
XCF_6 out s cap_cmim w=5.74u l=5.74u
XCF_7 out s cap_cmim w=5.74u l=5.74u
XCF_8 out s cap_cmim w=5.74u l=5.74u
XCF_9 out s cap_cmim w=5.74u l=5.74u
XCF_10 out s cap_cmim w=5.74u l=5.74u
XCF_11 out s cap_cmim w=5.74u l=5.74u
XCF_12 out s cap_cmim w=5.74u l=5.74u
XCF_13 out s cap_cmim w=5.74u l=5.74u
XCF_14 out s cap_cmim w=5.74u l=5.74u
XCF_15 out s cap_cmim w=5.74u l=5.74u
XCF_16 out s cap_cmim w=5.74u l=5.74u
XCF_17 out s cap_cmim w=5.74u l=5.74u
XCF_18 out s cap_cmim w=5.74u l=5.74u
XCF_19 out s cap_cmim w=5.74u l=5.74u
XCF_20 out s cap_cmim w=5.74u l=5.74u
XCF_21 out s cap_cmim w=5.74u l=5.74u
XCF_22 out s cap_cmim w=5.74u l=5.74u
XCF_23 out s cap_cmim w=5.74u l=5.74u
XCF_24 out s cap_cmim w=5.74u l=5.74u
XCF_25 out s cap_cmim w=5.74u l=5.74u
XCF_26 out s cap_cmim w=5.74u l=5.74u
XCF_27 out s cap_cmim w=5.74u l=5.74u
XCF_28 out s cap_cmim w=5.74u l=5.74u
XCF_29 out s cap_cmim w=5.74u l=5.74u
XCF_30 out s cap_cmim w=5.74u l=5.74u
XCF_31 out s cap_cmim w=5.74u l=5.74u
XCF_32 out s cap_cmim w=5.74u l=5.74u
XCF_33 out s cap_cmim w=5.74u l=5.74u
XCF_34 out s cap_cmim w=5.74u l=5.74u
XCF_35 out s cap_cmim w=5.74u l=5.74u
XCF_36 out s cap_cmim w=5.74u l=5.74u
XCF_37 out s cap_cmim w=5.74u l=5.74u
XCF_38 out s cap_cmim w=5.74u l=5.74u
XCF_39 out s cap_cmim w=5.74u l=5.74u
XCF_40 out s cap_cmim w=5.74u l=5.74u
XCF_41 out s cap_cmim w=5.74u l=5.74u
XCF_42 out s cap_cmim w=5.74u l=5.74u
XCF_43 out s cap_cmim w=5.74u l=5.74u
XCF_44 out s cap_cmim w=5.74u l=5.74u
XCF_45 out s cap_cmim w=5.74u l=5.74u
XCF_46 out s cap_cmim w=5.74u l=5.74u
XC4_1 out t4 cap_cmim w=5.74u l=5.74u                        ; weight 16 Cu
XC4_2 out t4 cap_cmim w=5.74u l=5.74u
XC4_3 out t4 cap_cmim w=5.74u l=5.74u
XC4_4 out t4 cap_cmim w=5.74u l=5.74u
XC4_5 out t4 cap_cmim w=5.74u l=5.74u
XC4_6 out t4 cap_cmim w=5.74u l=5.74u
XC4_7 out t4 cap_cmim w=5.74u l=5.74u
XC4_8 out t4 cap_cmim w=5.74u l=5.74u
XC4_9 out t4 cap_cmim w=5.74u l=5.74u
XC4_10 out t4 cap_cmim w=5.74u l=5.74u
XC4_11 out t4 cap_cmim w=5.74u l=5.74u
XC4_12 out t4 cap_cmim w=5.74u l=5.74u
XC4_13 out t4 cap_cmim w=5.74u l=5.74u
XC4_14 out t4 cap_cmim w=5.74u l=5.74u
XC4_15 out t4 cap_cmim w=5.74u l=5.74u
XC4_16 out t4 cap_cmim w=5.74u l=5.74u
XMN4 s c4l t4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                       ; TG NMOS; Ron*16Cu well under Ts/100 at ss_1v08_0c
XMP4 s c4b t4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                       ; TG PMOS (the NMOS carries the 0.25 V node)
XMK4 t4 c4b park vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                   ; parking switch to vref/2, weak on purpose
XC3_1 out t3 cap_cmim w=5.74u l=5.74u                        ; weight 8 Cu
XC3_2 out t3 cap_cmim w=5.74u l=5.74u
XC3_3 out t3 cap_cmim w=5.74u l=5.74u
XC3_4 out t3 cap_cmim w=5.74u l=5.74u
XC3_5 out t3 cap_cmim w=5.74u l=5.74u
XC3_6 out t3 cap_cmim w=5.74u l=5.74u
XC3_7 out t3 cap_cmim w=5.74u l=5.74u
XC3_8 out t3 cap_cmim w=5.74u l=5.74u
XMN3 s c3l t3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                       ; TG NMOS, scaled down with the weight
XMP3 s c3b t3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                       ; TG PMOS (the NMOS carries the 0.25 V node)
XMK3 t3 c3b park vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                   ; parking switch to vref/2, weak on purpose
XC2_1 out t2 cap_cmim w=5.74u l=5.74u                        ; weight 4 Cu
XC2_2 out t2 cap_cmim w=5.74u l=5.74u
XC2_3 out t2 cap_cmim w=5.74u l=5.74u
XC2_4 out t2 cap_cmim w=5.74u l=5.74u
XMN2 s c2l t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                   ; TG NMOS, scaled down with the weight
XMP2 s c2b t2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                   ; TG PMOS (the NMOS carries the 0.25 V node)
XMK2 t2 c2b park vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                   ; parking switch to vref/2, weak on purpose
XC1_1 out t1 cap_cmim w=5.74u l=5.74u                        ; weight 2 Cu
XC1_2 out t1 cap_cmim w=5.74u l=5.74u
XMN1 s c1l t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                   ; TG NMOS, scaled down with the weight
XMP1 s c1b t1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                   ; TG PMOS (the NMOS carries the 0.25 V node)
XMK1 t1 c1b park vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                   ; parking switch to vref/2, weak on purpose
XC0_1 out t0 cap_cmim w=5.74u l=5.74u                        ; weight 1 Cu
XMN0 s c0l t0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                   ; TG NMOS, scaled down with the weight
XMP0 s c0b t0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                   ; TG PMOS (the NMOS carries the 0.25 V node)
XMK0 t0 c0b park vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                                   ; parking switch to vref/2, weak on purpose
.ends sdm_rep_bank

* Pin inverters, break-before-make for S1, window delay, comparator clock gate. The window's two edges pass the
* same four slow inverters, each loaded by an equal one, so Tw stays three clocks.
.subckt sdm_rep_ctl rst int cmpclk en code4 code3 code2 code1 code0 rstl rstb s1on s1onb intd intdb s5on s5onb ckg
+ enl enb c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss
XIE1 en enb vdd vss sdm_rep_inv                              ; en pin inverter: enb
XIE2 enb enl vdd vss sdm_rep_inv                             ; local en
XIR1 rst rstb vdd vss sdm_rep_inv                            ; rst pin inverter: rstb (S2/S3 PMOS gates)
XIR2 rstb rstl vdd vss sdm_rep_inv                           ; rstl (S2/S3 NMOS gates, divider foot)
XDR1 rstl rd1 vdd vss sdm_rep_dinv                           ; S1 non-overlap delay, about 2 x 18 ns
XDR2 rd1 rstd vdd vss sdm_rep_dinv                           ; second delay stage
XNS1 rstl rstd s1on vdd vss sdm_rep_nor2                     ; S1 on only once rst and its delayed copy are low: S2/S3 open first
XIS1 s1on s1onb vdd vss sdm_rep_inv                          ; S1 PMOS gate
XII1 int intb vdd vss sdm_rep_inv                            ; int pin inverter
XII2 intb intl vdd vss sdm_rep_inv                           ; local int
XDI1 intl id1 vdd vss sdm_rep_dinv                           ; window delay stage 1 of 4 (equal stages: rise and fall delays sum alike)
XDI2 id1 id2 vdd vss sdm_rep_dinv                            ; stage 2
XDI3 id2 id3 vdd vss sdm_rep_dinv                            ; stage 3
XDI4 id3 id4 vdd vss sdm_rep_dinv                            ; stage 4
XDI5 id4 idum vdd vss sdm_rep_dinv                           ; dummy load: stage 4 sees the same load as the others
XIB1 id4 id5 vdd vss sdm_rep_inv                             ; squares the slow edge
XIB2 id5 intd vdd vss sdm_rep_inv                            ; intd: window switches S4 (NMOS)
XIID intd intdb vdd vss sdm_rep_inv                          ; intdb: S4 PMOS
XNS5 intd vss s5on vdd vss sdm_rep_nor2                      ; S5 on outside the window, off state included (Rr chains at lvm); second input tied low, the NOR kept for its delay after S4
XIS5 s5on s5onb vdd vss sdm_rep_inv                          ; S5 PMOS gate
XIK1 cmpclk ckb vdd vss sdm_rep_inv                          ; cmpclk pin inverter
XIK2 ckb ckl vdd vss sdm_rep_inv                             ; local comparator clock
XNK ckl enl ckg vdd vss sdm_rep_nand2                        ; comparator tail gate: evaluates while cmpclk = 1 and en = 1
XIC4A code4 c4b vdd vss sdm_rep_inv                          ; code4 pin inverter: bank bit 4 complement
XIC4B c4b c4l vdd vss sdm_rep_inv                            ; bank bit 4 true
XIC3A code3 c3b vdd vss sdm_rep_inv                          ; code3 pin inverter: bank bit 3 complement
XIC3B c3b c3l vdd vss sdm_rep_inv                            ; bank bit 3 true
XIC2A code2 c2b vdd vss sdm_rep_inv                          ; code2 pin inverter: bank bit 2 complement
XIC2B c2b c2l vdd vss sdm_rep_inv                            ; bank bit 2 true
XIC1A code1 c1b vdd vss sdm_rep_inv                          ; code1 pin inverter: bank bit 1 complement
XIC1B c1b c1l vdd vss sdm_rep_inv                            ; bank bit 1 true
XIC0A code0 c0b vdd vss sdm_rep_inv                          ; code0 pin inverter: bank bit 0 complement
XIC0B c0b c0l vdd vss sdm_rep_inv                            ; bank bit 0 true
.ends sdm_rep_ctl

* sdm_rep_inv: static inverter for a logic pin or a local gate line
.subckt sdm_rep_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                     ; minimum length; drives a few small gates
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                         ; twice the NMOS width for a roughly mid-rail threshold
.ends sdm_rep_inv

* sdm_rep_dinv: slow inverter of the window delay (about 26 ns a stage at tt, 30 ns at ss_1v08_0c); every stage drives an equal one
.subckt sdm_rep_dinv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                        ; long L: slow, its gate area is the next stage's load
XMP y a vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u                                        ; 3 x the NMOS width: rise and fall delays about equal
.ends sdm_rep_dinv

* sdm_rep_nor2: y = !(a | b)
.subckt sdm_rep_nor2 a b y vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                    ; pull-down a
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                    ; pull-down b
XMPA m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                        ; series pull-up, twice the inverter's PMOS
XMPB y b m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                          ; series pull-up
.ends sdm_rep_nor2

* sdm_rep_nand2: y = !(a & b)
.subckt sdm_rep_nand2 a b y vdd vss
XMNA y a m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                          ; series pull-down, twice the inverter's NMOS
XMNB m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                        ; series pull-down
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                        ; pull-up a
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                        ; pull-up b
.ends sdm_rep_nand2

* One-pair StrongARM (PMOS inputs at vcm for their lower Avt) and a NOR SR latch: cmp_cal = 1 when vop > von.
.subckt sdm_rep_cmp inp inn ckg cmp_cal enb vdd vss
XMT x ckg vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=9.16u pd=0.58u                                       ; clocked tail
XM1 a1 inp x vdd sg13_lv_pmos w=16u l=2u ng=2 as=4.64p ad=2.32p ps=17.16u pd=0.58u                                         ; input pair, 32 um2: sigma(Vos) about 0.55 mV from Avt 2.2 mV um
XM2 a2 inn x vdd sg13_lv_pmos w=16u l=2u ng=2 as=4.64p ad=2.32p ps=17.16u pd=0.58u                                         ; matched to M1
XM3 o1 o2 a1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                                         ; latch PMOS; 2 um2 keeps its offset, divided by the pair's gain, small
XM4 o2 o1 a2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                                         ; matched to M3
XM5 o1 o2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                        ; latch NMOS
XM6 o2 o1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                        ; matched to M5
XMR1 o1 ckg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                 ; reset o1 low
XMR2 o2 ckg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                 ; reset o2 low
XMR3 a1 ckg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                 ; reset a1 low (no memory between decisions)
XMR4 a2 ckg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                 ; reset a2 low
XNQ o1 qb q vdd vss sdm_rep_nor2 ; SR latch: o1 high (vop < von) resets q
XNQB o2 q qb vdd vss sdm_rep_nor2 ; o2 high (vop > von) sets q
XMXO x enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; off: tail node to vss (pair off, its gates at vss)
XMQO q enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; off: clears the latch to q = 0 (cmp_cal = 0); about 2.5 times XNQ's series pull-up, so no second state
XIO qb cmp_cal vdd vss sdm_rep_inv ; output driver: cmp_cal = q
.ends sdm_rep_cmp
