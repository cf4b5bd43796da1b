* v2 = vop - von = +(vip - vin)/(s R2 C2), T2 = 1.25 us at code 16
.subckt sdm_int2 vip vin vop von s2p s2n code4 code3 code2 code1 code0 vcm ib2 en vdd vss
XOTA s2p s2n vop von vcms vcm ib2 en vdd vss sdm_int2_ota
XFB vip vin vop von s2p s2n code4 code3 code2 code1 code0 vcms vcm vdd vss sdm_int2_fb
.ends sdm_int2

* OTA2: two-stage Miller, PMOS input pair, resistive CMFB
.subckt sdm_int2_ota inp inn outp outn vcms vcm ib en vdd vss
X_IE1 en enb vdd vss sdm_int2_inv                                                  ; en complement: off pull-downs of the NMOS gates
X_IE2 enb enl vdd vss sdm_int2_inv                                                 ; en local drive: off pull-up of the PMOS mirror line
XMB ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.52p ps=9.16u pd=0.76u                                      ; diode master, 2.5 uA; W/L 8 keeps Vsg near 0.41 V so the tail keeps headroom at ss_1v08_0c
XMT tail ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.84p ad=3.04p ps=9.92u pd=1.52u                                   ; tail 5 uA = 2 x master (same finger), same L for matching
XM1 x1p inp tail tail sg13_lv_pmos w=40u l=0.5u ng=4 as=9.6p ad=7.6p ps=21.92u pd=1.52u                                ; input pair 20 um2 (noise here is shaped by the first stage); W/L 80, weak inversion: low Vsg leaves the tail headroom at ss_1v08_0c
XM2 x1n inn tail tail sg13_lv_pmos w=40u l=0.5u ng=4 as=9.6p ad=7.6p ps=21.92u pd=1.52u                                ; matched to M1
XM3 x1p vcmc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; first-stage load, 4 x MC3 (2.5 uA); L 2 um for gain and 1/f, short enough that the vcmc pole stays above the CM loop's crossover
XM4 x1n vcmc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; matched to M3
XM5 outp x1p vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                                 ; second stage, 7.5 uA in moderate inversion (gm/Id about 17); short L keeps the first-stage node light
XM6 outn x1n vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                                 ; matched to M5
XM7 outp ib vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.36p ad=4.56p ps=10.68u pd=2.28u                                  ; second-stage current source, 7.5 uA = 3 x master
XM8 outn ib vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.36p ad=4.56p ps=10.68u pd=2.28u                                  ; matched to M7
XRZP x1p zp vss rppd w=1u l=84u b=0                                                             ; nulling R about 21.6 kOhm: puts the Miller zero in the left half plane near the output pole (swept at tt, ss, ff)
XRZN x1n zn vss rppd w=1u l=84u b=0                                                             ; matched to XRZP
XCCP zp outp cap_cmim w=12.2u l=12.2u                                                           ; Cc 0.23 pF: GBW = gm1/(2 pi Cc); bottom plate on the output
XCCN zn outn cap_cmim w=12.2u l=12.2u                                                           ; matched to XCCP
XMCT ctail ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                                  ; CMFB tail 1.25 uA = 0.5 x master
XMC1 vcmc vcms ctail ctail sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                             ; CMFB pair, sense side: output CM up lowers vcmc
XMC2 cd2 vcm ctail ctail sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                               ; CMFB pair, reference side
XMC3 vcmc vcmc vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                             ; CMFB diode, master of M3/M4
XMC4 cd2 cd2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                               ; CMFB diode, balances MC3
XMOB ib enl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                 ; off: PMOS mirror gates to vdd
XMOC vcmc enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                           ; off: load mirror gate to vss
XMOP x1p enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                            ; off: second-stage gate to vss
XMON x1n enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                            ; off: second-stage gate to vss
XMOD cd2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                            ; off: CMFB diode to vss
XMOVP outp enb vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; off: output to vcm
XMOVN outn enb vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; off: output to vcm
.ends sdm_int2_ota

* Input and CM sense resistors, code inverters, bank sides
.subckt sdm_int2_fb vip vin vop von s2p s2n code4 code3 code2 code1 code0 vcms vcm vdd vss
XR2P vip s2p vss rppd w=1u l=37.76u b=39                                              ; R2 400 kOhm: 40 segments of Rin's unit, so R2/Rin tracks
XR2N vin s2n vss rppd w=1u l=37.76u b=39                                              ; matched to XR2P
XRCP vop vcms vss rppd w=0.5u l=97.76u b=19                                                     ; CM sense 1 MOhm: light load next to the 1.09 MOhm Rg load
XRCN von vcms vss rppd w=0.5u l=97.76u b=19                                                     ; matched to XRCP
XCLP vop vcms cap_cmim w=7.25u l=7.25u                                                         ; lead C 80 fF across the sense R: keeps the CMFB pair's gate pole out of the CM loop
XCLN von vcms cap_cmim w=7.25u l=7.25u                                                         ; matched to XCLP
X_IC4A code4 c4b vdd vss sdm_int2_inv                                         ; code4 complement: TG PMOS gates and parking switches
X_IC4B c4b c4l vdd vss sdm_int2_inv                                          ; code4 local drive: TG NMOS gates
X_IC3A code3 c3b vdd vss sdm_int2_inv                                         ; code3 complement: TG PMOS gates and parking switches
X_IC3B c3b c3l vdd vss sdm_int2_inv                                          ; code3 local drive: TG NMOS gates
X_IC2A code2 c2b vdd vss sdm_int2_inv                                         ; code2 complement: TG PMOS gates and parking switches
X_IC2B c2b c2l vdd vss sdm_int2_inv                                          ; code2 local drive: TG NMOS gates
X_IC1A code1 c1b vdd vss sdm_int2_inv                                         ; code1 complement: TG PMOS gates and parking switches
X_IC1B c1b c1l vdd vss sdm_int2_inv                                          ; code1 local drive: TG NMOS gates
X_IC0A code0 c0b vdd vss sdm_int2_inv                                         ; code0 complement: TG PMOS gates and parking switches
X_IC0B c0b c0l vdd vss sdm_int2_inv                                          ; code0 local drive: TG NMOS gates
XBP s2p von vcm c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss sdm_int2_bank
XBN s2n vop vcm c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss sdm_int2_bank
.ends sdm_int2_fb

* One side of the C2 bank: Cu = 50.4 fF (5.74 um square), Cfix = 46 Cu. Off units are parked at vcm through a
* weak NMOS, whose high Ron keeps them from loading the output at the OTA's unity-gain frequency.
.subckt sdm_int2_bank s out vcm c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss
XCF_1 s out cap_cmim w=5.74u l=5.74u                         ; Cfix = 46 Cu, one instance a unit so that each has its own mismatch
XCF_2 s out cap_cmim w=5.74u l=5.74u
XCF_3 s out cap_cmim w=5.74u l=5.74u
XCF_4 s out cap_cmim w=5.74u l=5.74u
XCF_5 s out cap_cmim w=5.74u l=5.74u
XCF_6 s out cap_cmim w=5.74u l=5.74u
XCF_7 s out cap_cmim w=5.74u l=5.74u
XCF_8 s out cap_cmim w=5.74u l=5.74u
XCF_9 s out cap_cmim w=5.74u l=5.74u
XCF_10 s out cap_cmim w=5.74u l=5.74u
XCF_11 s out cap_cmim w=5.74u l=5.74u
XCF_12 s out cap_cmim w=5.74u l=5.74u
XCF_13 s out cap_cmim w=5.74u l=5.74u
XCF_14 s out cap_cmim w=5.74u l=5.74u
XCF_15 s out cap_cmim w=5.74u l=5.74u
XCF_16 s out cap_cmim w=5.74u l=5.74u
XCF_17 s out cap_cmim w=5.74u l=5.74u
XCF_18 s out cap_cmim w=5.74u l=5.74u
XCF_19 s out cap_cmim w=5.74u l=5.74u
XCF_20 s out cap_cmim w=5.74u l=5.74u
XCF_21 s out cap_cmim w=5.74u l=5.74u
XCF_22 s out cap_cmim w=5.74u l=5.74u
XCF_23 s out cap_cmim w=5.74u l=5.74u
XCF_24 s out cap_cmim w=5.74u l=5.74u
XCF_25 s out cap_cmim w=5.74u l=5.74u
XCF_26 s out cap_cmim w=5.74u l=5.74u
XCF_27 s out cap_cmim w=5.74u l=5.74u
XCF_28 s out cap_cmim w=5.74u l=5.74u
XCF_29 s out cap_cmim w=5.74u l=5.74u
XCF_30 s out cap_cmim w=5.74u l=5.74u
XCF_31 s out cap_cmim w=5.74u l=5.74u
XCF_32 s out cap_cmim w=5.74u l=5.74u
XCF_33 s out cap_cmim w=5.74u l=5.74u
XCF_34 s out cap_cmim w=5.74u l=5.74u
XCF_35 s out cap_cmim w=5.74u l=5.74u
XCF_36 s out cap_cmim w=5.74u l=5.74u
XCF_37 s out cap_cmim w=5.74u l=5.74u
XCF_38 s out cap_cmim w=5.74u l=5.74u
XCF_39 s out cap_cmim w=5.74u l=5.74u
XCF_40 s out cap_cmim w=5.74u l=5.74u
XCF_41 s out cap_cmim w=5.74u l=5.74u
XCF_42 s out cap_cmim w=5.74u l=5.74u
XCF_43 s out cap_cmim w=5.74u l=5.74u
XCF_44 s out cap_cmim w=5.74u l=5.74u
XCF_45 s out cap_cmim w=5.74u l=5.74u
XCF_46 s out cap_cmim w=5.74u l=5.74u
XC4_1 t4 out cap_cmim w=5.74u l=5.74u                        ; weight 16 Cu, one instance a unit so that each has its own mismatch
XC4_2 t4 out cap_cmim w=5.74u l=5.74u
XC4_3 t4 out cap_cmim w=5.74u l=5.74u
XC4_4 t4 out cap_cmim w=5.74u l=5.74u
XC4_5 t4 out cap_cmim w=5.74u l=5.74u
XC4_6 t4 out cap_cmim w=5.74u l=5.74u
XC4_7 t4 out cap_cmim w=5.74u l=5.74u
XC4_8 t4 out cap_cmim w=5.74u l=5.74u
XC4_9 t4 out cap_cmim w=5.74u l=5.74u
XC4_10 t4 out cap_cmim w=5.74u l=5.74u
XC4_11 t4 out cap_cmim w=5.74u l=5.74u
XC4_12 t4 out cap_cmim w=5.74u l=5.74u
XC4_13 t4 out cap_cmim w=5.74u l=5.74u
XC4_14 t4 out cap_cmim w=5.74u l=5.74u
XC4_15 t4 out cap_cmim w=5.74u l=5.74u
XC4_16 t4 out cap_cmim w=5.74u l=5.74u
XMN4 s c4l t4 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.68p ad=2.28p ps=6.68u pd=2.28u                                  ; TG NMOS, scaled with the weight: Ron*16Cu <= Ts/100 at ss_1v08_0c with the +10 % cap corner
XMP4 s c4b t4 vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=4.96p ad=4.56p ps=8.96u pd=4.56u                                 ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK4 t4 c4b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
XC3_1 t3 out cap_cmim w=5.74u l=5.74u                        ; weight 8 Cu, one instance a unit so that each has its own mismatch
XC3_2 t3 out cap_cmim w=5.74u l=5.74u
XC3_3 t3 out cap_cmim w=5.74u l=5.74u
XC3_4 t3 out cap_cmim w=5.74u l=5.74u
XC3_5 t3 out cap_cmim w=5.74u l=5.74u
XC3_6 t3 out cap_cmim w=5.74u l=5.74u
XC3_7 t3 out cap_cmim w=5.74u l=5.74u
XC3_8 t3 out cap_cmim w=5.74u l=5.74u
XMN3 s c3l t3 vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.34p ad=1.34p ps=3.34u pd=3.34u                                   ; TG NMOS, 8/16 of bit 4
XMP3 s c3b t3 vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.68p ad=2.28p ps=6.68u pd=2.28u                                  ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK3 t3 c3b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
XC2_1 t2 out cap_cmim w=5.74u l=5.74u                        ; weight 4 Cu, one instance a unit so that each has its own mismatch
XC2_2 t2 out cap_cmim w=5.74u l=5.74u
XC2_3 t2 out cap_cmim w=5.74u l=5.74u
XC2_4 t2 out cap_cmim w=5.74u l=5.74u
XMN2 s c2l t2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.57p ps=4.16u pd=0.76u                                   ; TG NMOS, 4/16 of bit 4
XMP2 s c2b t2 vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.34p ad=1.34p ps=3.34u pd=3.34u                                   ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK2 t2 c2b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
XC1_1 t1 out cap_cmim w=5.74u l=5.74u                        ; weight 2 Cu, one instance a unit so that each has its own mismatch
XC1_2 t1 out cap_cmim w=5.74u l=5.74u
XMN1 s c1l t1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u                               ; TG NMOS, 2/16 of bit 4
XMP1 s c1b t1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.57p ps=4.16u pd=0.76u                                   ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK1 t1 c1b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
XC0_1 t0 out cap_cmim w=5.74u l=5.74u                        ; weight 1 Cu
XMN0 s c0l t0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.2175p ad=0.2175p ps=2.08u pd=2.08u                            ; TG NMOS, 1/16 of bit 4
XMP0 s c0b t0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u                               ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK0 t0 c0b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
.ends sdm_int2_bank

* sdm_int2_inv: static inverter for a digital control pin (local complement and drive)
.subckt sdm_int2_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                 ; minimum length; drives a few gates, speed not critical (static pins)
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                     ; twice the NMOS width for a roughly mid-rail threshold
.ends sdm_int2_inv
