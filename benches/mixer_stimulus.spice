* The mixer between its sources and its next-stage load, with nothing else on the IF pins

* stimulus
.param frf=24.1e9 flo=24.0e9 prf_dbm=-35 plo_dbm=0
.param lo_phase_error=3 lo_gain_error_db=0.5
.param phase_code=16 gain_code=16
.param rs=50

* open-circuit peak differential voltage for the available power into rs a side
.param vrf={sqrt(16*rs*1e-3*pwr(10, prf_dbm/10))}
.param vlo={sqrt(16*rs*1e-3*pwr(10, plo_dbm/10))}
.param vloq={vlo*pwr(10, -lo_gain_error_db/20)}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Rref vdd iref 10Meg

* RF, differential, 50 ohm a side
Vrf_p rfs_p 0 dc 0 ac 1 sin(0 {vrf/2} {frf} 0 0 0)
Vrf_n rfs_n 0 sin(0 {vrf/2} {frf} 0 0 180)
Rrf_p rfs_p rf_p {rs}
Rrf_n rfs_n rf_n {rs}

* LO: Q lags I by 90 degrees plus the generator's error, and is smaller by its gain error
Vlo_i_p los_i_p 0 sin(0 {vlo/2} {flo} 0 0 90)
Vlo_i_n los_i_n 0 sin(0 {vlo/2} {flo} 0 0 270)
Vlo_q_p los_q_p 0 sin(0 {vloq/2} {flo} 0 0 {-lo_phase_error})
Vlo_q_n los_q_n 0 sin(0 {vloq/2} {flo} 0 0 {180-lo_phase_error})
Rlo_i_p los_i_p lo_i_p {rs}
Rlo_i_n los_i_n lo_i_n {rs}
Rlo_q_p los_q_p lo_q_p {rs}
Rlo_q_n los_q_n lo_q_n {rs}

* trim codes as static CMOS levels, bit 4 first
.param pb4={floor(phase_code/16) - 2*floor(phase_code/32)}
.param pb3={floor(phase_code/8) - 2*floor(phase_code/16)}
.param pb2={floor(phase_code/4) - 2*floor(phase_code/8)}
.param pb1={floor(phase_code/2) - 2*floor(phase_code/4)}
.param pb0={phase_code - 2*floor(phase_code/2)}
.param gb4={floor(gain_code/16) - 2*floor(gain_code/32)}
.param gb3={floor(gain_code/8) - 2*floor(gain_code/16)}
.param gb2={floor(gain_code/4) - 2*floor(gain_code/8)}
.param gb1={floor(gain_code/2) - 2*floor(gain_code/4)}
.param gb0={gain_code - 2*floor(gain_code/2)}
Vpc4 pcs4 0 {vdd*pb4}
Vpc3 pcs3 0 {vdd*pb3}
Vpc2 pcs2 0 {vdd*pb2}
Vpc1 pcs1 0 {vdd*pb1}
Vpc0 pcs0 0 {vdd*pb0}
Vgc4 gcs4 0 {vdd*gb4}
Vgc3 gcs3 0 {vdd*gb3}
Vgc2 gcs2 0 {vdd*gb2}
Vgc1 gcs1 0 {vdd*gb1}
Vgc0 gcs0 0 {vdd*gb0}
Rpc4 pcs4 pc4 1k
Rpc3 pcs3 pc3 1k
Rpc2 pcs2 pc2 1k
Rpc1 pcs1 pc1 1k
Rpc0 pcs0 pc0 1k
Rgc4 gcs4 gc4 1k
Rgc3 gcs3 gc3 1k
Rgc2 gcs2 gc2 1k
Rgc1 gcs1 gc1 1k
Rgc0 gcs0 gc0 1k

xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n iref
+ pc4 pc3 pc2 pc1 pc0 gc4 gc3 gc2 gc1 gc0 if_p if_n vb_buf mixer

* next stage
Cload_p if_p 0 1p
Cload_n if_n 0 1p
