* VIBFA comparator offset: 20 fine comparators, each its own mismatch draw, by one binary search
.include comparator_offset.inc

* separate instances, so each draws its own mismatch
* Each has its own input pair on the common mode, which the search sets with alter.
Vfinep1 finep1 cm_fine 0
Vfinen1 finen1 cm_fine 0
Xfine1 finep1 finen1 clkc bias_fold pd pdb avdd dvdd fine1 offset_comparator
Vfinep2 finep2 cm_fine 0
Vfinen2 finen2 cm_fine 0
Xfine2 finep2 finen2 clkc bias_fold pd pdb avdd dvdd fine2 offset_comparator
Vfinep3 finep3 cm_fine 0
Vfinen3 finen3 cm_fine 0
Xfine3 finep3 finen3 clkc bias_fold pd pdb avdd dvdd fine3 offset_comparator
Vfinep4 finep4 cm_fine 0
Vfinen4 finen4 cm_fine 0
Xfine4 finep4 finen4 clkc bias_fold pd pdb avdd dvdd fine4 offset_comparator
Vfinep5 finep5 cm_fine 0
Vfinen5 finen5 cm_fine 0
Xfine5 finep5 finen5 clkc bias_fold pd pdb avdd dvdd fine5 offset_comparator
Vfinep6 finep6 cm_fine 0
Vfinen6 finen6 cm_fine 0
Xfine6 finep6 finen6 clkc bias_fold pd pdb avdd dvdd fine6 offset_comparator
Vfinep7 finep7 cm_fine 0
Vfinen7 finen7 cm_fine 0
Xfine7 finep7 finen7 clkc bias_fold pd pdb avdd dvdd fine7 offset_comparator
Vfinep8 finep8 cm_fine 0
Vfinen8 finen8 cm_fine 0
Xfine8 finep8 finen8 clkc bias_fold pd pdb avdd dvdd fine8 offset_comparator
Vfinep9 finep9 cm_fine 0
Vfinen9 finen9 cm_fine 0
Xfine9 finep9 finen9 clkc bias_fold pd pdb avdd dvdd fine9 offset_comparator
Vfinep10 finep10 cm_fine 0
Vfinen10 finen10 cm_fine 0
Xfine10 finep10 finen10 clkc bias_fold pd pdb avdd dvdd fine10 offset_comparator
Vfinep11 finep11 cm_fine 0
Vfinen11 finen11 cm_fine 0
Xfine11 finep11 finen11 clkc bias_fold pd pdb avdd dvdd fine11 offset_comparator
Vfinep12 finep12 cm_fine 0
Vfinen12 finen12 cm_fine 0
Xfine12 finep12 finen12 clkc bias_fold pd pdb avdd dvdd fine12 offset_comparator
Vfinep13 finep13 cm_fine 0
Vfinen13 finen13 cm_fine 0
Xfine13 finep13 finen13 clkc bias_fold pd pdb avdd dvdd fine13 offset_comparator
Vfinep14 finep14 cm_fine 0
Vfinen14 finen14 cm_fine 0
Xfine14 finep14 finen14 clkc bias_fold pd pdb avdd dvdd fine14 offset_comparator
Vfinep15 finep15 cm_fine 0
Vfinen15 finen15 cm_fine 0
Xfine15 finep15 finen15 clkc bias_fold pd pdb avdd dvdd fine15 offset_comparator
Vfinep16 finep16 cm_fine 0
Vfinen16 finen16 cm_fine 0
Xfine16 finep16 finen16 clkc bias_fold pd pdb avdd dvdd fine16 offset_comparator
Vfinep17 finep17 cm_fine 0
Vfinen17 finen17 cm_fine 0
Xfine17 finep17 finen17 clkc bias_fold pd pdb avdd dvdd fine17 offset_comparator
Vfinep18 finep18 cm_fine 0
Vfinen18 finen18 cm_fine 0
Xfine18 finep18 finen18 clkc bias_fold pd pdb avdd dvdd fine18 offset_comparator
Vfinep19 finep19 cm_fine 0
Vfinen19 finen19 cm_fine 0
Xfine19 finep19 finen19 clkc bias_fold pd pdb avdd dvdd fine19 offset_comparator
Vfinep20 finep20 cm_fine 0
Vfinen20 finen20 cm_fine 0
Xfine20 finep20 finen20 clkc bias_fold pd pdb avdd dvdd fine20 offset_comparator


* Twelve halvings of +-32 mV leave 16 uV. Each step runs two samples and
* reads the end of the second, so the latch holds a decision taken after
* another one at the same input. The 50 ps step limit halves the run time
* against 10 ps and moved no offset by more than one 16 uV step.

.control
save v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9) v(fine10) v(fine11) v(fine12) v(fine13) v(fine14) v(fine15) v(fine16) v(fine17) v(fine18) v(fine19) v(fine20) v(dvdd)
let fine_low = unitvec(20) * -32e-3
let fine_high = unitvec(20) * 32e-3
let step = 0
while step < 12
  setplot const
  let fine_mid = (fine_low + fine_high) / 2
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let k = $index - 1
    let half = fine_mid[k] / 2
    alter vfinep$index dc = $&half
    let half = -half
    alter vfinen$index dc = $&half
  end
  tran 10p 10n 0 50p
  let last = length(time) - 1
  let threshold = v(dvdd)[last] / 2
  let fine_up = unitvec(20)
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let k = $index - 1
    let fine_up[k] = v(fine$index)[last] gt threshold
  end
  set run = $curplot
  setplot const
  let fine_up = {$run}.fine_up
  destroy $run
  let fine_high = fine_high - fine_up * (fine_high - fine_mid)
  let fine_low = fine_low + (1 - fine_up) * (fine_mid - fine_low)
  let step = step + 1
end

* offsets, sigmas about the mean and the largest magnitudes
let fine = 1e3 * (fine_low + fine_high) / 2
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let k = $index - 1
  let offset_fine_mv_$index = fine[k]
  print offset_fine_mv_$index
end
let offset_mean_fine_mv = mean(fine)
let offset_sigma_fine_mv = sqrt(mean((fine - offset_mean_fine_mv)^2) * 20 / 19)
let offset_worst_fine_mv = vecmax(abs(fine))
print offset_mean_fine_mv offset_sigma_fine_mv offset_worst_fine_mv

* an offset beyond the search's range would read as +-32 mV
let offset_clipped_count = 20 * mean(abs(fine) gt 31.9)
print offset_clipped_count
.endc
.end
