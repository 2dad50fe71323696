* VIBFA input-referred noise: input to the StrongARM input of fine comparator 8 at its crossing, CLK low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../../spice/vibfa_core.sp
.include ../fixture.inc

* No .option klu here: KLU breaks .noise.

* clock held low, converter on, as in the bandwidth bench
* The output is the second gain stage's output (prep, pren), so the front end
* and both gain stages of the comparator count. The StrongARM and its latch are
* left out: ngspice has no periodic noise analysis, and its devices are silent
* in transient, so this is an estimate from the small-signal noise alone.
Vclk clk 0 0
Vpd pd 0 0

* x = 32 is a zero crossing of fine signal 8, where its comparator decides
* The fixture makes 1 LSB of x equal to V_str/32 differential, about 1.8% under
* 12.5 mV (the crossings bench's gain_error_pct). The uV figures use 12.5 mV.
Vx x 0 DC 32 AC 1

* Output noise is integrated from 1 kHz to 10 GHz and divided by the gain at
* 1 kHz. The gain stages' poles end the band well below 10 GHz. ngspice's own
* inoise_total is not used, since it integrates the input-referred density,
* which rises without bound above the bandwidth. Flicker noise below 1 kHz
* counts as offset.
* The front end's share is its density at fine signal 8, shaped by the gain
* from there to the StrongARM input and integrated here, and the gain stages'
* share is what is left of the total.
* The rppd resistors do make noise in .noise. To split it by device, add a
* summary count of 1 to a noise line and print all in its second plot. With
* OSDI devices, sum the lines that carry a noise-source suffix; the bare
* per-device lines hold other values.
.control

* operating point: fold-line tails and common modes
op
let tail_comparator_stage1_ua = 1e6 * @n.xcore.xfine8.xmt1.nsg13_lv_nmos[ids]
let tail_comparator_stage2_ua = 1e6 * @n.xcore.xfine8.xmt2.nsg13_lv_nmos[ids]
let tail_coarse_comparator_ua = 1e6 * @n.xcore.xcoarse3.xmt1.nsg13_lv_nmos[ids]
let tail_folder_ua = 1e6 * @n.xcore.xfront.xfold2.xmt0.nsg13_lv_nmos[ids]
let tail_coarse_delay_ua = 1e6 * @n.xcore.xfront.xdelay.xmt3.nsg13_lv_nmos[ids]
let fold_reference_ua = 1e6 * @n.xcore.xfront.xbias.xmfref.nsg13_lv_nmos[ids]
let fine_cm_v = (v(xcore.finep8) + v(xcore.finen8)) / 2
let coarse_cm_v = (v(xcore.coarsep3) + v(xcore.coarsen3)) / 2
let strongarm_cm_v = (v(xcore.xfine8.prep) + v(xcore.xfine8.pren)) / 2
print tail_comparator_stage1_ua tail_comparator_stage2_ua tail_coarse_comparator_ua
print tail_folder_ua tail_coarse_delay_ua fold_reference_ua
print fine_cm_v coarse_cm_v strongarm_cm_v

* to the StrongARM input, then to fine signal 8 on the same points
noise v(xcore.xfine8.prep, xcore.xfine8.pren) Vx dec 40 1k 10g
noise v(xcore.finep8, xcore.finen8) Vx dec 40 1k 10g
setplot noise1
let gain_v_per_lsb = onoise_spectrum[0] / inoise_spectrum[0]
let fine_gain_v_per_lsb = noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0]
print gain_v_per_lsb fine_gain_v_per_lsb

* front end's share, trapezoids on the log grid
let shaped = (noise3.onoise_spectrum * (onoise_spectrum / inoise_spectrum) / (noise3.onoise_spectrum / noise3.inoise_spectrum))^2
let points = length(frequency)
let power = 0
let index = 0
while index < points - 1
  let power = power + (frequency[index+1] - frequency[index]) * (shaped[index] + shaped[index+1]) / 2
  let index = index + 1
end
let input_noise_frontend_lsb = sqrt(power) / gain_v_per_lsb
let input_noise_total_lsb = noise2.onoise_total / gain_v_per_lsb
let input_noise_comparator_lsb = sqrt(input_noise_total_lsb^2 - input_noise_frontend_lsb^2)
let input_noise_frontend_uv = 12.5e3 * input_noise_frontend_lsb
let input_noise_comparator_uv = 12.5e3 * input_noise_comparator_lsb
let input_noise_uv = 12.5e3 * input_noise_total_lsb
let input_noise_lsb = input_noise_total_lsb
print input_noise_frontend_uv input_noise_comparator_uv input_noise_uv input_noise_lsb
.endc
.end
