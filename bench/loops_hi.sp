GAMLO loops bench, highest code: loop T and loop CM margins in the start state before and after CN, oscillating before the release and released
* The lowest code is bench/loops.sp, with the same control part but for the code
.include $ROOT/bench/loops_tb.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "* loops bench timing (s)" > loops_timing.txt
echo "t_tb = $&t_tb" >> loops_timing.txt
echo "t_cb = $&t_cb" >> loops_timing.txt
echo "t_stop_b = $&t_stop_b" >> loops_timing.txt

foreach code 1
  if $code = 0
    set tag = lo
  else
    set tag = hi
  end
  alterparam hi = $code
  alterparam kstep = 0
  alterparam rrel = 1e-3
  alterparam renc = 1e-3
  alterparam en_dc = 1
  reset

  * start state before CN: EN high, REL and the ENC ramp held low, no oscillation
  op
  let tail_pc_v = v(TAIL)
  let vtref_pc_v = v(xbias.vtref)
  let ct_pc_v = v(CTC)
  let vhalf_pc_v = v(VDD)/2
  let rel_pc_v = v(xbias.rel)
  let cn_pc_v = v(xbias.cn)
  let vdd_pc_v = v(VDD)
  let vbni_pc_v = v(xbias.vbni)
  let ttail_pc_v = v(xbias.ttail)
  let ocm_pc_v = v(xbias.ocm)
  let ctl_pc_v = v(xbias.ctl)
  print tail_pc_v vtref_pc_v ct_pc_v vhalf_pc_v rel_pc_v cn_pc_v vdd_pc_v vbni_pc_v ttail_pc_v ocm_pc_v ctl_pc_v > loops_precn_{$tag}.txt
  alter @vpt[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopt_v_precn_{$tag}.dat v(VBNP)
  alter @vpt[acmag] = 0
  alter @ipt[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopt_i_precn_{$tag}.dat i(Vpt)
  alter @ipt[acmag] = 0
  alter @vpc[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopcm_v_precn_{$tag}.dat v(CTB)
  alter @vpc[acmag] = 0
  alter @ipc[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopcm_i_precn_{$tag}.dat i(Vpc)
  alter @ipc[acmag] = 0

  * start state: EN high, REL held low, CN high (the ENC ramp free), no
  * oscillation. alter, not alterparam: no reset between the operating points
  alter rench = 1e12
  op
  let tail_op_v = v(TAIL)
  let vtref_op_v = v(xbias.vtref)
  let ct_op_v = v(CTC)
  let vhalf_op_v = v(VDD)/2
  let rel_op_v = v(xbias.rel)
  let vdd_op_v = v(VDD)
  let vbni_op_v = v(xbias.vbni)
  let ttail_op_v = v(xbias.ttail)
  let ocm_op_v = v(xbias.ocm)
  let ctl_op_v = v(xbias.ctl)
  let cn_op_v = v(xbias.cn)
  print tail_op_v vtref_op_v ct_op_v vhalf_op_v rel_op_v cn_op_v vdd_op_v vbni_op_v ttail_op_v ocm_op_v ctl_op_v > loops_op_{$tag}.txt

  * CM amplifier input range, lowest code only: the least slope of its output current
  * against CT over 0.3 V .. VDD - 0.3 V must be positive (monotonic, tail saturated)
  if $code = 0
    alter @vocmh[dc] = ocm_op_v
    alter rocmh = 1e-3
    alter rctf = 1e-3
    dc vctf $&ct_lo $&ct_hi 0.01
    let cm_out_ua = i(vocmh) * (-1e6)
    let cm_slope = deriv(cm_out_ua)
    let cm_slope_min = vecmin(cm_slope)
    let cm_span_ua = vecmax(cm_out_ua) - vecmin(cm_out_ua)
    let cm_tail_vsd_min = vecmin(v(VDD) - v(xbias.ctl))
    if ( length(cm_slope) > 100 )
      echo "cm_slope_min = $&cm_slope_min"
      echo "cm_span_ua = $&cm_span_ua"
      echo "cm_tail_vsd_min = $&cm_tail_vsd_min"
    else
      echo "ERROR: loops bench: the CM input-range sweep did not run"
    end
    alter rocmh = 1e12
    alter rctf = 1e12
  end

  * start state, loop T then loop CM: voltage run, then current run of each probe
  alter @vpt[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopt_v_start_{$tag}.dat v(VBNP)
  alter @vpt[acmag] = 0
  alter @ipt[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopt_i_start_{$tag}.dat i(Vpt)
  alter @ipt[acmag] = 0
  alter @vpc[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopcm_v_start_{$tag}.dat v(CTB)
  alter @vpc[acmag] = 0
  alter @ipc[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopcm_i_start_{$tag}.dat i(Vpc)
  alter @ipc[acmag] = 0

  * released operating point (REL free, not oscillating): the state after the
  * release, whose loops are too slow for a step in a record (crossovers near
  * 100-170 kHz); each loop's margin, gain at 1 MHz and amplifier headroom here.
  * alter, not alterparam: no reset between the two operating points
  alter rrelh = 1e12
  op
  let rel_rel_v = v(xbias.rel)
  let vbni_rel_v = v(xbias.vbni)
  let ttail_rel_v = v(xbias.ttail)
  let ocm_rel_v = v(xbias.ocm)
  let ctl_rel_v = v(xbias.ctl)
  print rel_rel_v vbni_rel_v ttail_rel_v ocm_rel_v ctl_rel_v > loops_rel_{$tag}.txt
  alter @vpt[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopt_v_rel_{$tag}.dat v(VBNP)
  alter @vpt[acmag] = 0
  alter @ipt[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopt_i_rel_{$tag}.dat i(Vpt)
  alter @ipt[acmag] = 0
  alter @vpc[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopcm_v_rel_{$tag}.dat v(CTB)
  alter @vpc[acmag] = 0
  alter @ipc[acmag] = 1
  ac dec 20 1k 10g
  wrdata loopcm_i_rel_{$tag}.dat i(Vpc)
  alter @ipc[acmag] = 0

  * oscillating from EN with REL held low: the reference run, then the two steps
  destroy all
  alterparam rrel = 1e-3
  alterparam renc = 1e12
  alterparam en_dc = 0
  alterparam kstep = 0
  reset
  tran 3.125p $&t_stop_b 0 3.125p
  wrdata steps_ref_{$tag}.dat v(TP) v(TN) v(TAIL) v(VBN) v(CTC) v(xbias.ocm) v(xbias.ctl) v(xbias.ttail) v(xbias.rel) v(xbias.vbni)
  rusage trantime tranpoints
  destroy all
  alterparam kstep = 1
  reset
  tran 3.125p $&t_stop_b 0 3.125p
  wrdata steps_{$tag}.dat v(TP) v(TN) v(TAIL) v(VBN) v(CTC) v(xbias.ocm) v(xbias.ctl) v(xbias.ttail) v(xbias.rel) v(xbias.vbni)
  rusage trantime tranpoints
  destroy all
end
.endc
.end
