.subckt sdm_cmp inp inn clk en q qb vdd vss
* en = 0 holds cki low (StrongARM in reset, no tail current) and forces sb low, which clears the latch to
* la = 0, lb = 1: q = 0, qb = 1 while off and until the first decision after en rises.
* ---------------- enable ----------------
XME1P enb en vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; static pin, minimum size
XME1N enb en vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6
* ---------------- clock buffer ----------------
* first stage: ckb = !(clk & en). clk sits on the NMOS next to the output, en below it, each twice the former
* inverter's 0.5 u so the falling ckb (rising clk) is as fast as before; the clock line sees 0.5 u more gate
XMC1P ckb clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMC1N ckb clk cks vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.4e-6 pd=1.4e-6
XMC3N cks en vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.2e-12 ps=2.68e-6 pd=1.4e-6
XMC3P ckb en vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; off: ckb high
XMC4P cks en vdd vdd sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; off: stack node to vdd, else it floats at clk = 0
* second inverter: drives the tail (2 u) and four reset PMOS (2.4 u): fan-out ~3
XMC2P cki ckb vdd vdd sg13_lv_pmos w=3e-6 l=0.13e-6 ng=2 as=0.6e-12 ad=0.6e-12 ps=5e-6 pd=5e-6
XMC2N cki ckb vss vss sg13_lv_nmos w=1.5e-6 l=0.13e-6 ng=1 as=0.5e-12 ad=0.5e-12 ps=3.68e-6 pd=3.68e-6
* ---------------- StrongARM latch ----------------
* tail switch: on while clk is high
XM0 tl cki vss vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=2 as=0.4e-12 ad=0.4e-12 ps=3.6e-6 pd=3.6e-6
* input pair: 3 u / 0.15 u, gm high enough at CM = 0.54 V (ss_1v08_0c) for < 1 ns regeneration start at 1 mV;
* offset (~5 mV sigma) is inside the loop and is shaped like quantisation error
XM1 xa inp tl vss sg13_lv_nmos w=3e-6 l=0.15e-6 ng=2 as=0.6e-12 ad=0.6e-12 ps=5e-6 pd=5e-6
XM2 xb inn tl vss sg13_lv_nmos w=3e-6 l=0.15e-6 ng=2 as=0.6e-12 ad=0.6e-12 ps=5e-6 pd=5e-6
* cross-coupled NMOS: oa falls when inp > inn
XM3 oa ob xa vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XM4 ob oa xb vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* cross-coupled PMOS
XM5 oa ob vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XM6 ob oa vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
* reset PMOS on outputs and on the internal nodes (no memory of the last decision)
XM7 oa cki vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XM8 ob cki vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XM9 xa cki vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XM10 xb cki vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
* ---------------- output buffers: two inverters a side give oa/ob equal, state-independent loads (the NAND
* inputs' Miller capacitance depends on the held state and gave a memory of ~1 mV when the latch hung on oa/ob) ----
XB1P na oa vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XB1N na oa vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6
XB2P nb ob vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XB2N nb ob vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6
XB3P sa na vdd vdd sg13_lv_pmos w=1.2e-6 l=0.13e-6 ng=1 as=0.4e-12 ad=0.4e-12 ps=2.9e-6 pd=2.9e-6
XB3N sa na vss vss sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
* sb = !(nb | enb): nb's load is the inverter's (same gate widths as XB3), so oa and ob stay balanced. The pull-up
* is a series pair and rises only in reset, where it has half a clock; nb sits next to vdd so the stack node is
* at vdd whenever the StrongARM is in reset.
XB4P sbm nb vdd vdd sg13_lv_pmos w=1.2e-6 l=0.13e-6 ng=1 as=0.4e-12 ad=0.25e-12 ps=2.9e-6 pd=1.6e-6
XB5P sb enb sbm vdd sg13_lv_pmos w=1.2e-6 l=0.13e-6 ng=1 as=0.25e-12 ad=0.4e-12 ps=1.6e-6 pd=2.9e-6
XB4N sb nb vss vss sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9e-6 pd=1.9e-6
XB5N sb enb vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; off: sb low clears the latch
* ---------------- NAND SR latch: la = !(sa & lb), lb = !(sb & la); la = 1 when inp > inn ----------------
XL1P la sa vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XL2P la lb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XL1N la sa l1m vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XL2N l1m lb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XL5P l1m lb vdd vdd sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; l1m to vdd while XL2N is off: with XL2N an inverter of lb, never floating
XL3P lb sb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XL4P lb la vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XL3N lb sb l2m vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XL4N l2m la vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XL6P l2m la vdd vdd sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3e-6 pd=1.3e-6 ; as XL5P
* ---------------- drivers: two inverters each, fan-out ~3, last stage sized for the DAC switch gates ----------------
* q = 1 when inp > inn. The q path follows the latch node that moves first, so the DAC switches make before they
* break on both edges.
XD1P qi la vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XD1N qi la vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XD2P q qi vdd vdd sg13_lv_pmos w=3e-6 l=0.13e-6 ng=2 as=0.6e-12 ad=0.6e-12 ps=5e-6 pd=5e-6
XD2N q qi vss vss sg13_lv_nmos w=1.5e-6 l=0.13e-6 ng=1 as=0.5e-12 ad=0.5e-12 ps=3.68e-6 pd=3.68e-6
XD3P qbi lb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XD3N qbi lb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XD4P qb qbi vdd vdd sg13_lv_pmos w=3e-6 l=0.13e-6 ng=2 as=0.6e-12 ad=0.6e-12 ps=5e-6 pd=5e-6
XD4N qb qbi vss vss sg13_lv_nmos w=1.5e-6 l=0.13e-6 ng=1 as=0.5e-12 ad=0.5e-12 ps=3.68e-6 pd=3.68e-6
.ends sdm_cmp
