* SISAL programmable counter
.subckt counter VDD VSS CK NDIV4 NDIV3 NDIV2 NDIV1 NDIV0 MC DIVCLK TRACK PH1 PH2

* head flop, next j0 = j0 (fb + j2b) + fb j1b j2b
* j0 to j5 form a twisted ring of h = NDIV[4:2] flops, or h + 1 closed through a NOR of the
* last two when NDIV1 is set, so j0 is high for h prescaler cycles of each count. The extra
* terms clear a second run of ones, so any power-up state settles within six prescaler cycles.
Np0a u0a DIVCLK VDD VDD pmos_rvt l=20n nfin=2  $ pull-up stack of four
Np0b v0a fb VDD VDD pmos_rvt l=20n nfin=2  $ pull-up stack of four
Np0c u0a j2b v0a VDD pmos_rvt l=20n nfin=2  $ pull-up stack of four
Np0d u0b fb u0a VDD pmos_rvt l=20n nfin=2  $ pull-up stack of four
Np0e u0b j1b u0a VDD pmos_rvt l=20n nfin=2  $ pull-up stack of four
Np0f u0b j2b u0a VDD pmos_rvt l=20n nfin=2  $ pull-up stack of four
Np0g pre0 CK u0b VDD pmos_rvt l=20n nfin=2  $ pull-up stack of four
Nn0a pre0 DIVCLK d0a VSS nmos_rvt l=20n nfin=1  $ two in series
Nn0b d0a fb VSS VSS nmos_rvt l=20n nfin=1  $ two in series
Nn0c d0a j2b VSS VSS nmos_rvt l=20n nfin=1  $ two in series
Nn0d pre0 fb d0b VSS nmos_rvt l=20n nfin=2  $ three in series
Nn0e d0b j1b d0c VSS nmos_rvt l=20n nfin=2  $ three in series
Nn0f d0c j2b VSS VSS nmos_rvt l=20n nfin=2  $ three in series
Np0h dyn0 CK VDD VDD pmos_rvt l=20n nfin=1  $ precharge
Nn0g dyn0 pre0 e0 VSS nmos_rvt l=20n nfin=1  $ evaluate
Nn0h e0 CK VSS VSS nmos_rvt l=20n nfin=1  $ evaluate
Np0i j0b dyn0 VDD VDD pmos_rvt l=20n nfin=2  $ four gate loads
Nn0i j0b CK o0 VSS nmos_rvt l=20n nfin=2  $ four gate loads
Nn0j o0 dyn0 VSS VSS nmos_rvt l=20n nfin=2  $ four gate loads

* twisted ring, each flop inverts so odd outputs are true and even ones complement
Np1a u1 j0b VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Np1b pre1 CK u1 VDD pmos_rvt l=20n nfin=1  $ minimum
Nn1a pre1 j0b VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np1c dyn1 CK VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn1b dyn1 pre1 e1 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn1c e1 CK VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np1d j1 dyn1 VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn1d j1 CK o1 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn1e o1 dyn1 VSS VSS nmos_rvt l=20n nfin=1  $ minimum

Np2a u2 j1 VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Np2b pre2 CK u2 VDD pmos_rvt l=20n nfin=1  $ minimum
Nn2a pre2 j1 VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np2c dyn2 CK VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn2b dyn2 pre2 e2 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn2c e2 CK VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np2d j2b dyn2 VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn2d j2b CK o2 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn2e o2 dyn2 VSS VSS nmos_rvt l=20n nfin=1  $ minimum

Np3a u3 j2b VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Np3b pre3 CK u3 VDD pmos_rvt l=20n nfin=1  $ minimum
Nn3a pre3 j2b VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np3c dyn3 CK VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn3b dyn3 pre3 e3 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn3c e3 CK VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np3d j3 dyn3 VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn3d j3 CK o3 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn3e o3 dyn3 VSS VSS nmos_rvt l=20n nfin=1  $ minimum

Np4a u4 j3 VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Np4b pre4 CK u4 VDD pmos_rvt l=20n nfin=1  $ minimum
Nn4a pre4 j3 VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np4c dyn4 CK VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn4b dyn4 pre4 e4 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn4c e4 CK VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np4d j4b dyn4 VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn4d j4b CK o4 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn4e o4 dyn4 VSS VSS nmos_rvt l=20n nfin=1  $ minimum

Np5a u5 j4b VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Np5b pre5 CK u5 VDD pmos_rvt l=20n nfin=1  $ minimum
Nn5a pre5 j4b VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np5c dyn5 CK VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn5b dyn5 pre5 e5 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn5c e5 CK VSS VSS nmos_rvt l=20n nfin=1  $ minimum
Np5d j5 dyn5 VDD VDD pmos_rvt l=20n nfin=1  $ minimum
Nn5d j5 CK o5 VSS nmos_rvt l=20n nfin=1  $ minimum
Nn5e o5 dyn5 VSS VSS nmos_rvt l=20n nfin=1  $ minimum

* true j0 and complement j1
Np6 DIVCLK j0b VDD VDD pmos_rvt l=20n nfin=2  $ output load
Nn6 DIVCLK j0b VSS VSS nmos_rvt l=20n nfin=2  $ output load
Np7 j1b j1 VDD VDD pmos_rvt l=20n nfin=1  $ two gates
Nn7 j1b j1 VSS VSS nmos_rvt l=20n nfin=1  $ two gates

* modulus selects
Np8 ndiv2b NDIV2 VDD VDD pmos_rvt l=20n nfin=1  $ static
Nn8 ndiv2b NDIV2 VSS VSS nmos_rvt l=20n nfin=1  $ static
Np9 ndiv3b NDIV3 VDD VDD pmos_rvt l=20n nfin=1  $ static
Nn9 ndiv3b NDIV3 VSS VSS nmos_rvt l=20n nfin=1  $ static
Np10 ndiv4b NDIV4 VDD VDD pmos_rvt l=20n nfin=1  $ static
Nn10 ndiv4b NDIV4 VSS VSS nmos_rvt l=20n nfin=1  $ static

* tap j(h-1) for odd h, from j2 or j4
Nn11 j4b NDIV4 even VSS nmos_lvt l=20n nfin=1  $ pass gate
Np11 j4b ndiv4b even VDD pmos_lvt l=20n nfin=1  $ pass gate
Nn12 j2b ndiv4b even VSS nmos_lvt l=20n nfin=1  $ pass gate
Np12 j2b NDIV4 even VDD pmos_lvt l=20n nfin=1  $ pass gate
Np13 evenb even VDD VDD pmos_lvt l=20n nfin=1  $ one mux load
Nn13 evenb even VSS VSS nmos_lvt l=20n nfin=1  $ one mux load

* tap j(h-1) for even h, from j3 or j5
Nn14 j5 NDIV3 odda VSS nmos_lvt l=20n nfin=1  $ pass gate
Np14 j5 ndiv3b odda VDD pmos_lvt l=20n nfin=1  $ pass gate
Nn15 j3 ndiv3b odda VSS nmos_lvt l=20n nfin=1  $ pass gate
Np15 j3 NDIV3 odda VDD pmos_lvt l=20n nfin=1  $ pass gate

* tap j(h) for odd h, from j3 or j5
Nn16 j5 NDIV4 oddb VSS nmos_lvt l=20n nfin=1  $ pass gate
Np16 j5 ndiv4b oddb VDD pmos_lvt l=20n nfin=1  $ pass gate
Nn17 j3 ndiv4b oddb VSS nmos_lvt l=20n nfin=1  $ pass gate
Np17 j3 NDIV4 oddb VDD pmos_lvt l=20n nfin=1  $ pass gate

* tap j(h) for h = 4
Np18 j4 j4b VDD VDD pmos_lvt l=20n nfin=1  $ one mux load
Nn18 j4 j4b VSS VSS nmos_lvt l=20n nfin=1  $ one mux load

* last tap and next tap
Nn19 evenb NDIV2 last VSS nmos_lvt l=20n nfin=1  $ pass gate
Np19 evenb ndiv2b last VDD pmos_lvt l=20n nfin=1  $ pass gate
Nn20 odda ndiv2b last VSS nmos_lvt l=20n nfin=1  $ pass gate
Np20 odda NDIV2 last VDD pmos_lvt l=20n nfin=1  $ pass gate
Nn21 oddb NDIV2 next VSS nmos_lvt l=20n nfin=1  $ pass gate
Np21 oddb ndiv2b next VDD pmos_lvt l=20n nfin=1  $ pass gate
Nn22 j4 ndiv2b next VSS nmos_lvt l=20n nfin=1  $ pass gate
Np22 j4 NDIV2 next VDD pmos_lvt l=20n nfin=1  $ pass gate

* ring feedback, fb = not(last + NDIV1 next)
Np23a f1 last VDD VDD pmos_lvt l=20n nfin=2  $ two in series
Np23b fb NDIV1 f1 VDD pmos_lvt l=20n nfin=2  $ two in series
Np23c fb next f1 VDD pmos_lvt l=20n nfin=2  $ two in series
Nn23a fb last VSS VSS nmos_lvt l=20n nfin=1  $ single pull-down
Nn23b fb NDIV1 f2 VSS nmos_lvt l=20n nfin=1  $ two in series
Nn23c f2 next VSS VSS nmos_lvt l=20n nfin=1  $ two in series

* TRACK in the last prescaler cycle, ring all zero
Np24a trackb j0b VDD VDD pmos_lvt l=20n nfin=2  $ fast rise sets the sampling edge
Np24b trackb j1b VDD VDD pmos_lvt l=20n nfin=1  $ slow edge is harmless
Np24c trackb fb VDD VDD pmos_lvt l=20n nfin=1  $ slow edge is harmless
Nn24a trackb j0b t1 VSS nmos_lvt l=20n nfin=2  $ three in series
Nn24b t1 j1b t2 VSS nmos_lvt l=20n nfin=2  $ three in series
Nn24c t2 fb VSS VSS nmos_lvt l=20n nfin=2  $ three in series
Np25 TRACK trackb VDD VDD pmos_lvt l=20n nfin=3  $ sampler switch gate
Nn25 TRACK trackb VSS VSS nmos_lvt l=20n nfin=4  $ fast sampling edge

* PH1 in the first cycle, held off until TRACK has fallen
Np26a p1 TRACK VDD VDD pmos_rvt l=20n nfin=3  $ three in series
Np26b p2 j0b p1 VDD pmos_rvt l=20n nfin=3  $ three in series
Np26c PH1 j1 p2 VDD pmos_rvt l=20n nfin=3  $ three in series
Nn26a PH1 TRACK VSS VSS nmos_rvt l=20n nfin=1  $ single pull-down
Nn26b PH1 j0b VSS VSS nmos_rvt l=20n nfin=1  $ single pull-down
Nn26c PH1 j1 VSS VSS nmos_rvt l=20n nfin=1  $ single pull-down

* PH2 in cycle h, the first with j0 low
Np27a ph2b j0b VDD VDD pmos_rvt l=20n nfin=1  $ light load
Np27b ph2b j1 VDD VDD pmos_rvt l=20n nfin=1  $ light load
Nn27a ph2b j0b h1 VSS nmos_rvt l=20n nfin=1  $ two in series
Nn27b h1 j1 VSS VSS nmos_rvt l=20n nfin=1  $ two in series
Np28 PH2 ph2b VDD VDD pmos_rvt l=20n nfin=2  $ output load
Nn28 PH2 ph2b VSS VSS nmos_rvt l=20n nfin=2  $ output load

* swallow in cycle h + 1
Np29 ndiv0b NDIV0 VDD VDD pmos_rvt l=20n nfin=1  $ static
Nn29 ndiv0b NDIV0 VSS VSS nmos_rvt l=20n nfin=1  $ static
Np30a m1 ph2b VDD VDD pmos_rvt l=20n nfin=2  $ two in series
Np30b MC ndiv0b m1 VDD pmos_rvt l=20n nfin=2  $ two in series
Nn30a MC ph2b VSS VSS nmos_rvt l=20n nfin=1  $ two prescaler gates
Nn30b MC ndiv0b VSS VSS nmos_rvt l=20n nfin=1  $ two prescaler gates

* wire loads
Cw1 u0a VSS {cwire}
Cw2 v0a VSS {cwire}
Cw3 fb VSS {cwire}
Cw4 j2b VSS {cwire}
Cw5 u0b VSS {cwire}
Cw6 j1b VSS {cwire}
Cw7 pre0 VSS {cwire}
Cw8 d0a VSS {cwire}
Cw9 d0b VSS {cwire}
Cw10 d0c VSS {cwire}
Cw11 dyn0 VSS {cwire}
Cw12 e0 VSS {cwire}
Cw13 j0b VSS {cwire}
Cw14 o0 VSS {cwire}
Cw15 u1 VSS {cwire}
Cw16 pre1 VSS {cwire}
Cw17 dyn1 VSS {cwire}
Cw18 e1 VSS {cwire}
Cw19 j1 VSS {cwire}
Cw20 o1 VSS {cwire}
Cw21 u2 VSS {cwire}
Cw22 pre2 VSS {cwire}
Cw23 dyn2 VSS {cwire}
Cw24 e2 VSS {cwire}
Cw25 o2 VSS {cwire}
Cw26 u3 VSS {cwire}
Cw27 pre3 VSS {cwire}
Cw28 dyn3 VSS {cwire}
Cw29 e3 VSS {cwire}
Cw30 j3 VSS {cwire}
Cw31 o3 VSS {cwire}
Cw32 u4 VSS {cwire}
Cw33 pre4 VSS {cwire}
Cw34 dyn4 VSS {cwire}
Cw35 e4 VSS {cwire}
Cw36 j4b VSS {cwire}
Cw37 o4 VSS {cwire}
Cw38 u5 VSS {cwire}
Cw39 pre5 VSS {cwire}
Cw40 dyn5 VSS {cwire}
Cw41 e5 VSS {cwire}
Cw42 j5 VSS {cwire}
Cw43 o5 VSS {cwire}
Cw44 ndiv2b VSS {cwire}
Cw45 ndiv3b VSS {cwire}
Cw46 ndiv4b VSS {cwire}
Cw47 even VSS {cwire}
Cw48 evenb VSS {cwire}
Cw49 odda VSS {cwire}
Cw50 oddb VSS {cwire}
Cw51 j4 VSS {cwire}
Cw52 last VSS {cwire}
Cw53 next VSS {cwire}
Cw54 f1 VSS {cwire}
Cw55 f2 VSS {cwire}
Cw56 trackb VSS {cwire}
Cw57 t1 VSS {cwire}
Cw58 t2 VSS {cwire}
Cw59 p1 VSS {cwire}
Cw60 p2 VSS {cwire}
Cw61 ph2b VSS {cwire}
Cw62 h1 VSS {cwire}
Cw63 ndiv0b VSS {cwire}
Cw64 m1 VSS {cwire}
Cw65 MC VSS {cwire}
Cw66 DIVCLK VSS {cwire}
Cw67 TRACK VSS {cwire}
Cw68 PH1 VSS {cwire}
Cw69 PH2 VSS {cwire}
.ends counter
