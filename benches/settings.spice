* CONFIGURATION BITS
* Each bit follows the supply, so it ramps with it at power-up, and reaches
* its pin through 2 kohm and a short wire like a register output. RSTEN rises
* 1 ns into a transient and is low in DC: with the reset enabled the operating
* point holds a loop through the comparator that Newton cannot solve. The
* trim code is one source, vcode, decoded into the four bits, so a search can
* alter it or give it a staircase without reloading the circuit. Between two
* integer codes each bit moves linearly from one code's level to the next, so
* a code step is a continuous change that the solver can follow.
.subckt settings TRIM0 TRIM1 TRIM2 TRIM3 RANGE RSTEN MASK VDD VSS code=8 range=0 rsten=1 mask=0
vcode code VSS dc {code}
Btrim0 t0 VSS v=v(VDD)*((floor(floor(v(code))/1)-2*floor(floor(v(code))/2))+(v(code)-floor(v(code)))*((floor((floor(v(code))+1)/1)-2*floor((floor(v(code))+1)/2))-(floor(floor(v(code))/1)-2*floor(floor(v(code))/2))))
Btrim1 t1 VSS v=v(VDD)*((floor(floor(v(code))/2)-2*floor(floor(v(code))/4))+(v(code)-floor(v(code)))*((floor((floor(v(code))+1)/2)-2*floor((floor(v(code))+1)/4))-(floor(floor(v(code))/2)-2*floor(floor(v(code))/4))))
Btrim2 t2 VSS v=v(VDD)*((floor(floor(v(code))/4)-2*floor(floor(v(code))/8))+(v(code)-floor(v(code)))*((floor((floor(v(code))+1)/4)-2*floor((floor(v(code))+1)/8))-(floor(floor(v(code))/4)-2*floor(floor(v(code))/8))))
Btrim3 t3 VSS v=v(VDD)*((floor(floor(v(code))/8)-2*floor(floor(v(code))/16))+(v(code)-floor(v(code)))*((floor((floor(v(code))+1)/8)-2*floor((floor(v(code))+1)/16))-(floor(floor(v(code))/8)-2*floor(floor(v(code))/16))))
Brange r0 VSS v={v(VDD)*range}
Brsten e0 VSS v={v(VDD)*rsten*min(1, max(0, (time - 1n)/0.2n))}
Bmask m0 VSS v={v(VDD)*mask}
Rtrim0 t0 TRIM0 2k
Rtrim1 t1 TRIM1 2k
Rtrim2 t2 TRIM2 2k
Rtrim3 t3 TRIM3 2k
Rrange r0 RANGE 2k
Rrsten e0 RSTEN 2k
Rmask m0 MASK 2k
Ctrim0 TRIM0 VSS 2f
Ctrim1 TRIM1 VSS 2f
Ctrim2 TRIM2 VSS 2f
Ctrim3 TRIM3 VSS 2f
Crange RANGE VSS 2f
Crsten RSTEN VSS 2f
Cmask MASK VSS 2f
.ends settings

* NEXT STAGE OF HIT
* A minimum inverter, as the readout logic will present.
.subckt hitload IN VDD VSS
xn out IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp out IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends hitload
