* check_vth_mc: the hand offset's Pelgrom term held against the kit's own
* mismatch models: the threshold of the sampling T-switch's held-side NMOS
* (XMs2, whose channel charge the hold cap takes) over a fixed list of seeds
* (setseed then reset, the one reproducible way here), its sigma compared
* with delvto_mm / sqrt(W L). Template: @KEY@ fields filled by the test.
.lib @MODELS@/cornerMOSlv.lib mos_tt_mismatch
.temp 27
.options num_threads=1
Vdd vdd 0 1.2
Vg g 0 1.2
Vd d 0 0.05
Xsw d 0 g vdd 0 @SWITCH@
.include @LEAVES@/@SWITCH@/@SWITCH@.spice
.control
set noaskquit
set numdgt=10
foreach seed @SEEDS@
  setseed $seed
  reset
  op
  let vth = @PASS@[vth]
  echo "ZT vth_$seed $&vth"
end
echo "ZT done 1"
.endc
.end
