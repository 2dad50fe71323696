* VIBFA input-referred noise: input to fine signal 8 at its crossing, CLK low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../../spice/vibfa_core.sp
.include ../fixture.inc

* No .option klu here: KLU breaks .noise.

* clock held low, converter on, as in the bandwidth bench
* The comparators only load the fine and coarse nodes. Their own noise is left
* out, because ngspice has no periodic noise analysis and its devices are
* silent in transient, so this is the front end's share alone.
Vclk clk 0 0
Vpd pd 0 0

* x = 32 is a zero crossing of fine signal 8, where its comparator decides
* The fixture makes 1 LSB of x equal to V_str/32 differential, about 1.8% under
* 12.5 mV (the crossings bench's gain_error_pct). input_noise_uv uses 12.5 mV.
Vx x 0 DC 32 AC 1

* Output noise is integrated from 1 kHz to 1 GHz, four times the fine signals'
* bandwidth, and divided by the gain at 1 kHz. ngspice's own inoise_total is not
* used, since it integrates the input-referred density, which rises without
* bound above the bandwidth. Flicker noise below 1 kHz counts as offset.
* The fine nodes carry noise well above 1 GHz, falling slowly, and how much of
* it the comparators' gain stages pass is not simulated here, so the figures to
* 10 GHz are printed as well.
* The rppd resistors do make noise in .noise. One rppd alone gives 4kTR, and
* here they give about half the output noise power at typical, the MOS devices
* the other half and the bench's 50 Ohm input resistors 2%. To split it by
* device, add a summary count of 1 to the noise line and print all in the
* second plot. With OSDI devices, sum the lines that carry a noise-source
* suffix; the bare per-device lines hold other values.
.control
noise v(xcore.finep8, xcore.finen8) Vx dec 40 1k 1g
setplot noise1
let gain_v_per_lsb = onoise_spectrum[0] / inoise_spectrum[0]
let density_1mhz_nv = 1e9 * onoise_spectrum[120]
print gain_v_per_lsb density_1mhz_nv
let gain = gain_v_per_lsb
setplot noise2
let output_noise_uv = 1e6 * onoise_total
let input_noise_lsb = onoise_total / noise1.gain
let input_noise_uv = 12.5e3 * input_noise_lsb
print output_noise_uv input_noise_lsb input_noise_uv

* to 10 GHz
noise v(xcore.finep8, xcore.finen8) Vx dec 40 1k 10g
let output_noise_10ghz_uv = 1e6 * onoise_total
let input_noise_10ghz_lsb = onoise_total / noise1.gain
print output_noise_10ghz_uv input_noise_10ghz_lsb
.endc
.end
