* dwa: data-weighted averaging for the stage-one dac units, thermometer code for stage two

* gates near minimum width with pmos about twice the nmos, since settling has all of p1

.subckt dwa_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends dwa_inv

.subckt dwa_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnb mid b vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends dwa_nand2

.subckt dwa_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb y b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends dwa_nor2

.subckt dwa_nand3 a b c y vdd vss
xna y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnb n1 b n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnc n2 c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends dwa_nand3

.subckt dwa_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpa p1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xpb p2 b p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xpc y c p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends dwa_nor3

* inverted majority, mirror form
.subckt dwa_minority a b c y vdd vss
xna1 y a n1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnb1 n1 b vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnc y c n2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xna2 n2 a vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnb2 n2 b vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xpa1 p1 a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xpb1 y b p1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xpc y c p2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xpa2 p2 a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xpb2 p2 b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
.ends dwa_minority

.subckt dwa_tg a y on off vdd vss
xn a on y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp a off y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends dwa_tg

* y = not (h0 l0 + h1 l1 + h2 l2)
.subckt dwa_aoi222 h0 l0 h1 l1 h2 l2 y vdd vss
xnh0 y h0 n0 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnl0 n0 l0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnh1 y h1 n1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnl1 n1 l1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnh2 y h2 n2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xnl2 n2 l2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xph0 p1 h0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpl0 p1 l0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xph1 p2 h1 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpl1 p2 l1 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xph2 y h2 p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpl2 y l2 p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends dwa_aoi222

* static flip-flop, falling-edge triggered: y takes the complement of d when ck falls,
* yn the true value. rst_n pulls the master high, so reset needs ck held low.
.subckt dwa_flop d ck ckn rst_n y yn vdd vss
* master, open while ck is high
xmn d ck m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp d ckn m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1p mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* long keeper, so that d overrides it through the transmission gate at every corner
xk1n m mb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk1p m mb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrst m rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* slave, open while ck is low, with clocked feedback so that y and yn are both driven
xsn mb ckn y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsp mb ck y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xo1n yn y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xo1p yn y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xf1p f1 yn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf2p y ckn f1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xf2n y ck f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xf1n f2 yn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw0 m vss cparasitic c=1f
xw1 mb vss cparasitic c=1.5f
.ends dwa_flop

.subckt dwa t2 t4 t6 s1 s2 s3 p2 rst_n sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6
+ sb7 sb8 vdd vss
* Counts, sorted so that a bubble counts by its ones: with m the number of t that are high and z the
* number of s that are low, nt_j is low when m >= j and nz_j is low when z >= j.
xct1 t2 t4 t6 nt1 vdd vss dwa_nor3
xct2 t2 t4 t6 nt2 vdd vss dwa_minority
xct3 t2 t4 t6 nt3 vdd vss dwa_nand3
xis1 s1 sn1 vdd vss dwa_inv
xis2 s2 sn2 vdd vss dwa_inv
xis3 s3 sn3 vdd vss dwa_inv
xcs1 sn1 sn2 sn3 nz1 vdd vss dwa_nor3
xcs2 sn1 sn2 sn3 nz2 vdd vss dwa_minority
xcs3 sn1 sn2 sn3 nz3 vdd vss dwa_nand3

* thermometer code of k = 2 m + z
xsb0 nt1 nz1 sb0 vdd vss dwa_nand2
xsb1 nt1 nz2 sb1 vdd vss dwa_nand2
* sb2: m >= 2, or m >= 1 and z >= 1, or z >= 3
xn20 sb2 nt2 n20 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn21 n20 nt1 n21 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn22 n20 nz1 n21 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn23 n21 nz3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp20 sb2 nt2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp21 p21 nt1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp22 sb2 nz1 p21 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp23 sb2 nz3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* sb3: m >= 2, or m >= 1 and z >= 2
xn30 sb3 nt2 n30 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn31 n30 nt1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn32 n30 nz2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xp30 sb3 nt2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp31 p31 nt1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp32 sb3 nz2 p31 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* sb4: m = 3, or m >= 2 and z >= 1, or m >= 1 and z = 3
xn40 sb4 nt3 n40 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn41 n40 nt2 n41 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn42 n40 nz1 n41 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn43 n41 nt1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn44 n41 nz3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp40 sb4 nt3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp41 p41 nt2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp42 sb4 nz1 p41 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp43 p43 nt1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp44 sb4 nz3 p43 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* sb5: m = 3, or m >= 2 and z >= 2
xn50 sb5 nt3 n50 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn51 n50 nt2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn52 n50 nz2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xp50 sb5 nt3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp51 p51 nt2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp52 sb5 nz2 p51 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* sb6: m = 3 and z >= 1, or m >= 2 and z = 3
xn60 sb6 nt3 n60 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn61 sb6 nz1 n60 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn62 n60 nt2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xn63 n60 nz3 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xp60 p60 nt3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp61 sb6 nz1 p60 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp62 p62 nt2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp63 sb6 nz3 p62 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsb7 nt3 nz2 sb7 vdd vss dwa_nor2
xsb8 nt3 nz3 sb8 vdd vss dwa_nor2


* rotation by b: x_i = sb_(i-b)
xr00 sb0 x0 b0 b0n vdd vss dwa_tg
xr01 sb8 x0 b1 b1n vdd vss dwa_tg
xr02 sb7 x0 b2 b2n vdd vss dwa_tg
xr10 sb1 x1 b0 b0n vdd vss dwa_tg
xr11 sb0 x1 b1 b1n vdd vss dwa_tg
xr12 sb8 x1 b2 b2n vdd vss dwa_tg
xr20 sb2 x2 b0 b0n vdd vss dwa_tg
xr21 sb1 x2 b1 b1n vdd vss dwa_tg
xr22 sb0 x2 b2 b2n vdd vss dwa_tg
xr30 sb3 x3 b0 b0n vdd vss dwa_tg
xr31 sb2 x3 b1 b1n vdd vss dwa_tg
xr32 sb1 x3 b2 b2n vdd vss dwa_tg
xr40 sb4 x4 b0 b0n vdd vss dwa_tg
xr41 sb3 x4 b1 b1n vdd vss dwa_tg
xr42 sb2 x4 b2 b2n vdd vss dwa_tg
xr50 sb5 x5 b0 b0n vdd vss dwa_tg
xr51 sb4 x5 b1 b1n vdd vss dwa_tg
xr52 sb3 x5 b2 b2n vdd vss dwa_tg
xr60 sb6 x6 b0 b0n vdd vss dwa_tg
xr61 sb5 x6 b1 b1n vdd vss dwa_tg
xr62 sb4 x6 b2 b2n vdd vss dwa_tg
xr70 sb7 x7 b0 b0n vdd vss dwa_tg
xr71 sb6 x7 b1 b1n vdd vss dwa_tg
xr72 sb5 x7 b2 b2n vdd vss dwa_tg
xr80 sb8 x8 b0 b0n vdd vss dwa_tg
xr81 sb7 x8 b1 b1n vdd vss dwa_tg
xr82 sb6 x8 b2 b2n vdd vss dwa_tg

* rotation by 3 a: sa_i = x_(i-3a), so sa_i = sb_(i-ptr)
xs00 x0 sa0 a0 a0n vdd vss dwa_tg
xs01 x6 sa0 a1 a1n vdd vss dwa_tg
xs02 x3 sa0 a2 a2n vdd vss dwa_tg
xs10 x1 sa1 a0 a0n vdd vss dwa_tg
xs11 x7 sa1 a1 a1n vdd vss dwa_tg
xs12 x4 sa1 a2 a2n vdd vss dwa_tg
xs20 x2 sa2 a0 a0n vdd vss dwa_tg
xs21 x8 sa2 a1 a1n vdd vss dwa_tg
xs22 x5 sa2 a2 a2n vdd vss dwa_tg
xs30 x3 sa3 a0 a0n vdd vss dwa_tg
xs31 x0 sa3 a1 a1n vdd vss dwa_tg
xs32 x6 sa3 a2 a2n vdd vss dwa_tg
xs40 x4 sa4 a0 a0n vdd vss dwa_tg
xs41 x1 sa4 a1 a1n vdd vss dwa_tg
xs42 x7 sa4 a2 a2n vdd vss dwa_tg
xs50 x5 sa5 a0 a0n vdd vss dwa_tg
xs51 x2 sa5 a1 a1n vdd vss dwa_tg
xs52 x8 sa5 a2 a2n vdd vss dwa_tg
xs60 x6 sa6 a0 a0n vdd vss dwa_tg
xs61 x3 sa6 a1 a1n vdd vss dwa_tg
xs62 x0 sa6 a2 a2n vdd vss dwa_tg
xs70 x7 sa7 a0 a0n vdd vss dwa_tg
xs71 x4 sa7 a1 a1n vdd vss dwa_tg
xs72 x1 sa7 a2 a2n vdd vss dwa_tg
xs80 x8 sa8 a0 a0n vdd vss dwa_tg
xs81 x5 sa8 a1 a1n vdd vss dwa_tg
xs82 x2 sa8 a2 a2n vdd vss dwa_tg

* pointer ptr = 3 a + b in two base-3 digits, each held as two flags (a1: a = 1, a2: a = 2)
xda0 a1 a2 a0 vdd vss dwa_nor2
xda0n a1n a2n a0n vdd vss dwa_nand2
xdb0 b1 b2 b0 vdd vss dwa_nor2
xdb0n b1n b2n b0n vdd vss dwa_nand2

* next pointer: the unit after the last one selected, where sa falls from i-1 to i. A fall at 3 to 5
* sets a1, at 6 to 8 a2, at 1, 4 or 7 b1, and at 2, 5 or 8 b2.
xnsa1 sa1 nsa1 vdd vss dwa_inv
xnsa2 sa2 nsa2 vdd vss dwa_inv
xnsa3 sa3 nsa3 vdd vss dwa_inv
xnsa4 sa4 nsa4 vdd vss dwa_inv
xnsa5 sa5 nsa5 vdd vss dwa_inv
xnsa6 sa6 nsa6 vdd vss dwa_inv
xnsa7 sa7 nsa7 vdd vss dwa_inv
xnsa8 sa8 nsa8 vdd vss dwa_inv
xfa1 sa2 nsa3 sa3 nsa4 sa4 nsa5 next_a1 vdd vss dwa_aoi222
xfa2 sa5 nsa6 sa6 nsa7 sa7 nsa8 next_a2 vdd vss dwa_aoi222
xfb1 sa0 nsa1 sa3 nsa4 sa6 nsa7 next_b1 vdd vss dwa_aoi222
xfb2 sa1 nsa2 sa4 nsa5 sa7 nsa8 next_b2 vdd vss dwa_aoi222

* The pointer clock is p2 gated by 1 <= k <= 8, since sa has no fall at k = 0 or 9 and the pointer
* then stays. rst_n also holds it low, which lets the reset act on the masters alone.
xnsb8 sb8 nsb8 vdd vss dwa_inv
xg1 ckn p2 g1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xg2 g1 sb0 g2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xg3 g2 nsb8 g3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xg4 g3 rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xg5 ckn p2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg6 ckn sb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg7 ckn nsb8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg8 ckn rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xck ckn ck vdd vss dwa_inv wn=0.5u wp=1u

xpa1 next_a1 ck ckn rst_n a1 a1n vdd vss dwa_flop
xpa2 next_a2 ck ckn rst_n a2 a2n vdd vss dwa_flop
xpb1 next_b1 ck ckn rst_n b1 b1n vdd vss dwa_flop
xpb2 next_b2 ck ckn rst_n b2 b2n vdd vss dwa_flop

* wire loads
xw_nt1 nt1 vss cparasitic c=3f
xw_nt2 nt2 vss cparasitic c=3f
xw_nt3 nt3 vss cparasitic c=3f
xw_sn1 sn1 vss cparasitic c=2f
xw_sn2 sn2 vss cparasitic c=2f
xw_sn3 sn3 vss cparasitic c=2f
xw_nz1 nz1 vss cparasitic c=3f
xw_nz2 nz2 vss cparasitic c=3f
xw_nz3 nz3 vss cparasitic c=3f
xw_sb0 sb0 vss cparasitic c=4f
xw_sb1 sb1 vss cparasitic c=4f
xw_sb2 sb2 vss cparasitic c=4f
xw_sb3 sb3 vss cparasitic c=4f
xw_sb4 sb4 vss cparasitic c=4f
xw_sb5 sb5 vss cparasitic c=4f
xw_sb6 sb6 vss cparasitic c=4f
xw_sb7 sb7 vss cparasitic c=4f
xw_sb8 sb8 vss cparasitic c=4f
xw_x0 x0 vss cparasitic c=3f
xw_x1 x1 vss cparasitic c=3f
xw_x2 x2 vss cparasitic c=3f
xw_x3 x3 vss cparasitic c=3f
xw_x4 x4 vss cparasitic c=3f
xw_x5 x5 vss cparasitic c=3f
xw_x6 x6 vss cparasitic c=3f
xw_x7 x7 vss cparasitic c=3f
xw_x8 x8 vss cparasitic c=3f
xw_sa0 sa0 vss cparasitic c=4f
xw_sa1 sa1 vss cparasitic c=4f
xw_sa2 sa2 vss cparasitic c=4f
xw_sa3 sa3 vss cparasitic c=4f
xw_sa4 sa4 vss cparasitic c=4f
xw_sa5 sa5 vss cparasitic c=4f
xw_sa6 sa6 vss cparasitic c=4f
xw_sa7 sa7 vss cparasitic c=4f
xw_sa8 sa8 vss cparasitic c=4f
xw_nsa1 nsa1 vss cparasitic c=2f
xw_nsa2 nsa2 vss cparasitic c=2f
xw_nsa3 nsa3 vss cparasitic c=2f
xw_nsa4 nsa4 vss cparasitic c=2f
xw_nsa5 nsa5 vss cparasitic c=2f
xw_nsa6 nsa6 vss cparasitic c=2f
xw_nsa7 nsa7 vss cparasitic c=2f
xw_nsa8 nsa8 vss cparasitic c=2f
xw_next_a1 next_a1 vss cparasitic c=2f
xw_next_a2 next_a2 vss cparasitic c=2f
xw_next_b1 next_b1 vss cparasitic c=2f
xw_next_b2 next_b2 vss cparasitic c=2f
xw_a0 a0 vss cparasitic c=6f
xw_a0n a0n vss cparasitic c=6f
xw_a1 a1 vss cparasitic c=6f
xw_a1n a1n vss cparasitic c=6f
xw_a2 a2 vss cparasitic c=6f
xw_a2n a2n vss cparasitic c=6f
xw_b0 b0 vss cparasitic c=6f
xw_b0n b0n vss cparasitic c=6f
xw_b1 b1 vss cparasitic c=6f
xw_b1n b1n vss cparasitic c=6f
xw_b2 b2 vss cparasitic c=6f
xw_b2n b2n vss cparasitic c=6f
xw_nsb8 nsb8 vss cparasitic c=1f
xw_ckn ckn vss cparasitic c=4f
xw_ck ck vss cparasitic c=4f
.ends dwa
