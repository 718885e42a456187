* digqpre -- the channel: charge amplifier, adaptive feedback, nonlinear pole-zero, shaper, buffer
* Not a listed cell: the benches include this file and the leaves are listed. in: detector input,
* a virtual ground at V_GS(M1); out: negative-going pulse on its baseline into the 1 pF ADC capacitor;
* iref: 10 uA reference in; vdd 1.08..1.32 V; vss.
.subckt digqpre in out iref vdd vss
Xbias iref ib_pre ib_fb ib_sh ib_buf vdd vss bias ; 10 uA to each block
Xpre  in pre ib_pre pbf nbf vcp vdd vss preamp    ; charge amplifier, Cf 100 fF
Xfbc  in pre shin vg va vd vss fbcore             ; M2 (Rf), M3 (k units), M2' (n units) from va to vd
Xfbb  va vg vd ib_fb pbf nbf vcp vdd vss fbbias   ; va = V_GS(M1) replica, I2' sink at vd, vg from its loop
Xpz   pre shin polezero                           ; C1 = k + 1 units of Cf's capacitor (k cf_eff)
Xsh   shin sho ib_sh vdd vss shaper               ; bridged-T shaper and tau1 lowpass
Xbuf  sho out ib_buf vdd vss buffer               ; source follower to the ADC capacitor
* estimated wire loads (ideal C to vss), from a floorplan of the blocks in a row
* about 150 um long on Metal2/Metal3 at ~0.1 fF/um; the core nets are short
Cw_in   in   vss 10f ; M1 gate to fbcore.M2 and Cf, ~80 um
Cw_pre  pre  vss 15f ; preamp output to fbcore.M2/M3 and polezero, ~120 um
Cw_shin shin vss 10f ; fbcore.M3 and polezero to the shaper input, ~80 um
Cw_va   va   vss 5f  ; fbbias to fbcore.M2' well and source
Cw_vg   vg   vss 5f  ; fbbias loop output to the fbcore gates
Cw_vd   vd   vss 5f  ; fbcore.M2' drains to the fbbias sink
Cw_pbf  pbf  vss 10f ; preamp's M4 gate to the fbbias replica, ~100 um
Cw_nbf  nbf  vss 10f ; preamp's sink gate to the fbbias replica, ~100 um
Cw_vcp  vcp  vss 10f ; preamp's cascode gate to the fbbias replica, ~100 um
Cw_sho  sho  vss 5f  ; shaper tau1 output to the follower gate
Cw_out  out  vss 15f ; follower to the channel's output pin
Cw_ib1  ib_pre vss 5f ; bias lines, ~50 um each
Cw_ib2  ib_fb  vss 5f
Cw_ib3  ib_sh  vss 5f
Cw_ib4  ib_buf vss 5f
.ends digqpre
