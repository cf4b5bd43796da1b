* sdm_int1: first integrator of the 2nd-order CT sigma-delta modulator (IHP SG13G2, sg13_lv MOS, rppd, cap_cmim).
* v1 = vop - von = +(vip - vin)/(s Rin C1): Rin from vip to s1p, bank C1p between s1p and von (mirror on the n side).
* Rin = 100 kOhm, C1 = Cfix + code*Cu with Cnom = 12.5 pF (T1 = 1.25 us at code 16). Resonator: rgp -> Rg -> s1n,
* rgn -> Rg -> s1p, Rg = 12.2 MOhm equivalent (T network). OTA1: two-stage Miller, PMOS input, resistive CMFB.
* Supply 1.08..1.32 V; budget 60 uA with its bias share. ib1: 2.5 uA out of this port into the reference.
* Hierarchy: sdm_int1_ota (amplifier) and sdm_int1_fb (everything passive and the bank), so that the stability
* bench can open the loop at the OTA outputs with the same two parts.
.subckt sdm_int1 vip vin vop von s1p s1n rgp rgn code4 code3 code2 code1 code0 vcm ib1 en vdd vss
XOTA s1p s1n vop von vcms vcm ib1 en vdd vss sdm_int1_ota
XFB vip vin vop von s1p s1n rgp rgn code4 code3 code2 code1 code0 vcms vcm vdd vss sdm_int1_fb
.ends sdm_int1

* sdm_int1_ota: two-stage Miller OTA with a PMOS input pair and a CMFB amplifier
.subckt sdm_int1_ota inp inn outp outn vcms vcm ib en vdd vss
X_IE1 en enb vdd vss sdm_int1_inv                                                  ; en complement: off pull-downs of the NMOS gates
X_IE2 enb enl vdd vss sdm_int1_inv                                                 ; en local drive: off pull-up of the PMOS mirror line
XMB ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.52p ps=9.16u pd=0.76u                                      ; diode master, 2.5 uA; W/L 8 keeps Vsg near 0.41 V so the tail keeps headroom at ss_1v08_0c
XMT tail ib vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=6.88p ad=6.08p ps=11.44u pd=3.04u                                  ; tail 10 uA = 4 x master (same finger), same L for matching
XM1 x1p inp tail tail sg13_lv_pmos w=150u l=2u ng=10 as=31.5p ad=28.5p ps=34.2u pd=3.8u                                ; input pair, 300 um2 gate for 1/f; W/L 75 keeps it in weak inversion (gm/Id about 25, Vsg about 0.34 V)
XM2 x1n inn tail tail sg13_lv_pmos w=150u l=2u ng=10 as=31.5p ad=28.5p ps=34.2u pd=3.8u                                ; matched to M1
XM3A x1p lb vss vss sg13_lv_nmos w=12u l=12u ng=2 as=1.74p ad=1.74p ps=14.6u pd=14.6u                                ; fixed load, 3 uA (60 %): 144 um2 for 1/f on the quiet lb, off vcmc; L 24 um left it in triode at ff_1v32_70c
XM4A x1n lb vss vss sg13_lv_nmos w=12u l=12u ng=2 as=1.74p ad=1.74p ps=14.6u pd=14.6u                                ; matched to M3A
XM3B x1p vcmc vss vss sg13_lv_nmos w=1.6u l=4u ng=1 as=0.46p ad=0.46p ps=3.78u pd=3.78u                               ; CMFB-controlled load, 2 uA (0.8 x MC3): covers the tail-to-load mismatch and keeps vcmc light; 1 uA left vcmc at 0.3 V
XM4B x1n vcmc vss vss sg13_lv_nmos w=1.6u l=4u ng=1 as=0.46p ad=0.46p ps=3.78u pd=3.78u                               ; matched to M3B
XMLP lb ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u                                   ; 1.25 uA = master / 2 into the lb diode
XMLD lb lb vss vss sg13_lv_nmos w=5u l=12u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u                                 ; lb diode at M3A's density (M3A = 2.4 x MLD), so the fixed loads track the tail over corners
XCLB lb vss cap_cmim w=36.5u l=36.5u                                                            ; 2 pF on lb: its noise and disturbances are common to both loads
XM5 outp x1p vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.9p ps=11.16u pd=0.76u                                 ; second stage, 20 uA in moderate inversion (gm/Id about 17); short L keeps the first-stage node light
XM6 outn x1n vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.9p ps=11.16u pd=0.76u                                 ; matched to M5
XM7 outp ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=12.96p ad=12.16p ps=14.48u pd=6.08u                               ; second-stage current source, 20 uA = 8 x master
XM8 outn ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=12.96p ad=12.16p ps=14.48u pd=6.08u                               ; matched to M7
XRZP x1p zp vss rppd w=1u l=50u b=0                                                             ; nulling R about 12.9 kOhm: puts the Miller zero in the left half plane near the output pole (swept at tt, ss, ff)
XRZN x1n zn vss rppd w=1u l=50u b=0                                                             ; matched to XRZP
XCCP zp outp cap_cmim w=24.6u l=24.6u                                                           ; Cc 0.91 pF: keeps the crossover under the output pole with fast transistors, cold and code 31 (up to 29 MHz); bottom plate on the output
XCCN zn outn cap_cmim w=24.6u l=24.6u                                                           ; matched to XCCP
XMCT ctail ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.84p ad=3.04p ps=9.92u pd=1.52u                                 ; CMFB tail 5 uA = 2 x master
XMC1 vcmc vcms ctail ctail sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u                            ; CMFB pair, sense side: output CM up lowers vcmc
XMC2 cd2 vcm ctail ctail sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u                              ; CMFB pair, reference side
XMC3 vcmc vcmc vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                 ; CMFB diode, master of M3B/M4B
XMC4 cd2 cd2 vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u                                   ; CMFB diode, balances MC3
XMOB ib enl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                 ; off: PMOS mirror gates to vdd
XMOL lb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                             ; off: fixed load line to vss
XMOC vcmc enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                           ; off: load mirror gate to vss
XMOP x1p enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                            ; off: second-stage gate to vss
XMON x1n enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                            ; off: second-stage gate to vss
XMOD cd2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u                            ; off: CMFB diode to vss
XMOVP outp enb vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; off: output to vcm
XMOVN outn enb vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; off: output to vcm
.ends sdm_int1_ota

* sdm_int1_fb: passive network and bank control of the first integrator
.subckt sdm_int1_fb vip vin vop von s1p s1n rgp rgn code4 code3 code2 code1 code0 vcms vcm vdd vss
XRIP vip s1p vss rppd w=1u l=389u b=0                                                 ; Rin 100 kOhm for the noise budget; drawn as 10 straight 38.655 um segments interleaved with XRIN, whose extra ends make up the length
XRIN vin s1n vss rppd w=1u l=389u b=0                                                 ; matched to XRIP
* Resonator Rg = 12.2 MOhm a side as a T network: arms Ra = 1 MOhm, shunt 196.1 kOhm between the two midpoints
* (differential virtual ground at its centre, so 98 kOhm a side): Rg = 2 Ra + Ra^2/98k, one sixth of the area.
XRGP1 rgp gmp vss rppd w=0.5u l=1969u b=0                                             ; Ra 1 MOhm, rgp -> s1n path; drawn as 20 segments of 98.19 um interleaved with XRGN1
XRGP2 gmp s1n vss rppd w=0.5u l=1969u b=0                                             ; Ra 1 MOhm
XRGN1 rgn gmn vss rppd w=0.5u l=1969u b=0                                             ; Ra 1 MOhm, rgn -> s1p path
XRGN2 gmn s1p vss rppd w=0.5u l=1969u b=0                                             ; Ra 1 MOhm
XRGS gmp gmn vss rppd w=0.5u l=386u b=0                                               ; shunt 196.1 kOhm = 2 Ra^2/(Rg - 2 Ra); drawn as 4 segments of 96.295 um
XRCP vop vcms vss rppd w=0.5u l=1969u b=0                                             ; CM sense 1 MOhm: light load next to the 400 kOhm R2 load; drawn like XRGP1
XRCN von vcms vss rppd w=0.5u l=1969u b=0                                             ; matched to XRCP
XCLP vop vcms cap_cmim w=10.25u l=10.25u                                                       ; lead C 160 fF across the sense R: carries the CM sense above 1 MHz past the pair's gate and the drawn resistor's spread capacitance (80 fF left 43 deg extracted at ss_1v08_0c_rc_bcs)
XCLN von vcms cap_cmim w=10.25u l=10.25u                                                       ; matched to XCLP
X_IC4A code4 c4b vdd vss sdm_int1_inv                                         ; code4 complement: TG PMOS gates and parking switches
X_IC4B c4b c4l vdd vss sdm_int1_inv                                          ; code4 local drive: TG NMOS gates
X_IC3A code3 c3b vdd vss sdm_int1_inv                                         ; code3 complement: TG PMOS gates and parking switches
X_IC3B c3b c3l vdd vss sdm_int1_inv                                          ; code3 local drive: TG NMOS gates
X_IC2A code2 c2b vdd vss sdm_int1_inv                                         ; code2 complement: TG PMOS gates and parking switches
X_IC2B c2b c2l vdd vss sdm_int1_inv                                          ; code2 local drive: TG NMOS gates
X_IC1A code1 c1b vdd vss sdm_int1_inv                                         ; code1 complement: TG PMOS gates and parking switches
X_IC1B c1b c1l vdd vss sdm_int1_inv                                          ; code1 local drive: TG NMOS gates
X_IC0A code0 c0b vdd vss sdm_int1_inv                                         ; code0 complement: TG PMOS gates and parking switches
X_IC0B c0b c0l vdd vss sdm_int1_inv                                          ; code0 local drive: TG NMOS gates
XBP s1p von vcm c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss sdm_int1_bank
XBN s1n vop vcm c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss sdm_int1_bank
.ends sdm_int1_fb

* sdm_int1_bank: one side of the C1 bank, top plates on the summing node s, bottom plates on the output.
* Cu = 201.6 fF (11.54 um square), Cfix = 46 Cu, weights 16 to 1 Cu. Every unit is its own instance so that
* each draws its own mismatch. Off units are parked at vcm through a weak NMOS.
.subckt sdm_int1_bank s out vcm c4l c4b c3l c3b c2l c2b c1l c1b c0l c0b vdd vss
* Cfix
XCF_1 s out cap_cmim w=11.54u l=11.54u
XCF_2 s out cap_cmim w=11.54u l=11.54u
XCF_3 s out cap_cmim w=11.54u l=11.54u
XCF_4 s out cap_cmim w=11.54u l=11.54u
XCF_5 s out cap_cmim w=11.54u l=11.54u
XCF_6 s out cap_cmim w=11.54u l=11.54u
XCF_7 s out cap_cmim w=11.54u l=11.54u
XCF_8 s out cap_cmim w=11.54u l=11.54u
XCF_9 s out cap_cmim w=11.54u l=11.54u
XCF_10 s out cap_cmim w=11.54u l=11.54u
XCF_11 s out cap_cmim w=11.54u l=11.54u
XCF_12 s out cap_cmim w=11.54u l=11.54u
XCF_13 s out cap_cmim w=11.54u l=11.54u
XCF_14 s out cap_cmim w=11.54u l=11.54u
XCF_15 s out cap_cmim w=11.54u l=11.54u
XCF_16 s out cap_cmim w=11.54u l=11.54u
XCF_17 s out cap_cmim w=11.54u l=11.54u
XCF_18 s out cap_cmim w=11.54u l=11.54u
XCF_19 s out cap_cmim w=11.54u l=11.54u
XCF_20 s out cap_cmim w=11.54u l=11.54u
XCF_21 s out cap_cmim w=11.54u l=11.54u
XCF_22 s out cap_cmim w=11.54u l=11.54u
XCF_23 s out cap_cmim w=11.54u l=11.54u
XCF_24 s out cap_cmim w=11.54u l=11.54u
XCF_25 s out cap_cmim w=11.54u l=11.54u
XCF_26 s out cap_cmim w=11.54u l=11.54u
XCF_27 s out cap_cmim w=11.54u l=11.54u
XCF_28 s out cap_cmim w=11.54u l=11.54u
XCF_29 s out cap_cmim w=11.54u l=11.54u
XCF_30 s out cap_cmim w=11.54u l=11.54u
XCF_31 s out cap_cmim w=11.54u l=11.54u
XCF_32 s out cap_cmim w=11.54u l=11.54u
XCF_33 s out cap_cmim w=11.54u l=11.54u
XCF_34 s out cap_cmim w=11.54u l=11.54u
XCF_35 s out cap_cmim w=11.54u l=11.54u
XCF_36 s out cap_cmim w=11.54u l=11.54u
XCF_37 s out cap_cmim w=11.54u l=11.54u
XCF_38 s out cap_cmim w=11.54u l=11.54u
XCF_39 s out cap_cmim w=11.54u l=11.54u
XCF_40 s out cap_cmim w=11.54u l=11.54u
XCF_41 s out cap_cmim w=11.54u l=11.54u
XCF_42 s out cap_cmim w=11.54u l=11.54u
XCF_43 s out cap_cmim w=11.54u l=11.54u
XCF_44 s out cap_cmim w=11.54u l=11.54u
XCF_45 s out cap_cmim w=11.54u l=11.54u
XCF_46 s out cap_cmim w=11.54u l=11.54u
* weight 16
XC4_1 t4 out cap_cmim w=11.54u l=11.54u
XC4_2 t4 out cap_cmim w=11.54u l=11.54u
XC4_3 t4 out cap_cmim w=11.54u l=11.54u
XC4_4 t4 out cap_cmim w=11.54u l=11.54u
XC4_5 t4 out cap_cmim w=11.54u l=11.54u
XC4_6 t4 out cap_cmim w=11.54u l=11.54u
XC4_7 t4 out cap_cmim w=11.54u l=11.54u
XC4_8 t4 out cap_cmim w=11.54u l=11.54u
XC4_9 t4 out cap_cmim w=11.54u l=11.54u
XC4_10 t4 out cap_cmim w=11.54u l=11.54u
XC4_11 t4 out cap_cmim w=11.54u l=11.54u
XC4_12 t4 out cap_cmim w=11.54u l=11.54u
XC4_13 t4 out cap_cmim w=11.54u l=11.54u
XC4_14 t4 out cap_cmim w=11.54u l=11.54u
XC4_15 t4 out cap_cmim w=11.54u l=11.54u
XC4_16 t4 out cap_cmim w=11.54u l=11.54u
XMN4 s c4l t4 vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.52p ad=9.12p ps=13.52u pd=9.12u                                ; TG NMOS, scaled with the weight: Ron*16Cu <= Ts/100 at ss_1v08_0c with the +10 % cap corner
XMP4 s c4b t4 vdd sg13_lv_pmos w=96u l=0.13u ng=48 as=18.64p ad=18.24p ps=22.64u pd=18.24u                             ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK4 t4 c4b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
* weight 8
XC3_1 t3 out cap_cmim w=11.54u l=11.54u
XC3_2 t3 out cap_cmim w=11.54u l=11.54u
XC3_3 t3 out cap_cmim w=11.54u l=11.54u
XC3_4 t3 out cap_cmim w=11.54u l=11.54u
XC3_5 t3 out cap_cmim w=11.54u l=11.54u
XC3_6 t3 out cap_cmim w=11.54u l=11.54u
XC3_7 t3 out cap_cmim w=11.54u l=11.54u
XC3_8 t3 out cap_cmim w=11.54u l=11.54u
XMN3 s c3l t3 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.96p ad=4.56p ps=8.96u pd=4.56u                                 ; TG NMOS, 8/16 of bit 4
XMP3 s c3b t3 vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=9.52p ad=9.12p ps=13.52u pd=9.12u                                ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK3 t3 c3b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
* weight 4
XC2_1 t2 out cap_cmim w=11.54u l=11.54u
XC2_2 t2 out cap_cmim w=11.54u l=11.54u
XC2_3 t2 out cap_cmim w=11.54u l=11.54u
XC2_4 t2 out cap_cmim w=11.54u l=11.54u
XMN2 s c2l t2 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.68p ad=2.28p ps=6.68u pd=2.28u                                  ; TG NMOS, 4/16 of bit 4
XMP2 s c2b t2 vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=4.96p ad=4.56p ps=8.96u pd=4.56u                                 ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK2 t2 c2b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
* weight 2
XC1_1 t1 out cap_cmim w=11.54u l=11.54u
XC1_2 t1 out cap_cmim w=11.54u l=11.54u
XMN1 s c1l t1 vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.34p ad=1.34p ps=3.34u pd=3.34u                                   ; TG NMOS, 2/16 of bit 4
XMP1 s c1b t1 vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.68p ad=2.28p ps=6.68u pd=2.28u                                  ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK1 t1 c1b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
* weight 1
XC0_1 t0 out cap_cmim w=11.54u l=11.54u
XMN0 s c0l t0 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.57p ps=4.16u pd=0.76u                                   ; TG NMOS, 1/16 of bit 4
XMP0 s c0b t0 vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.34p ad=1.34p ps=3.34u pd=3.34u                                   ; TG PMOS, twice the NMOS width for the weaker hole mobility
XMK0 t0 c0b vcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u                            ; parking switch to vcm, about 1 MOhm on purpose: off units neither load the output nor couple the output CM into vcm
.ends sdm_int1_bank

* sdm_int1_inv: static inverter for a digital control pin (local complement and drive)
.subckt sdm_int1_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u                                 ; minimum length; drives a few gates, speed not critical (static pins)
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u                                     ; twice the NMOS width for a roughly mid-rail threshold
.ends sdm_int1_inv
