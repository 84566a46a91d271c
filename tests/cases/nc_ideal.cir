* Ideal small-signal noise-cancelling LNA at low frequency, for the noise budget test.
* Controlled sources stand for the devices: Gcg is the CG device (gate and bulk at AC
* ground, gmt = gm + gmb, drain at outp, source at X), Gcs the CS device (gate g behind
* its gate resistance Rg). A channel noise current (4kT gamma gm) is a 1-ohm resistor's
* noise voltage times sqrt(gamma gm), injected drain to source. Every resistor at 290 K.
* Three parameter sets, each written to nc_ideal_N.txt (per-device output noise spectra);
* tests/test_noise.py holds the same sets. Each noise run makes two plots (spectra, then
* integrated), so the spectra of runs 1-3 are noise1, noise3, noise5. ngspice 45 takes
* one parameter per alterparam.
.param gmt=20m gmcg=17m gmcs=60m rcg=350 rcs=116.6666667 rx=1e15 rb=1e15 rg=5 gam=1.2
V1 src 0 dc 0 ac 1
Rs src x 50
Rx x 0 {rx}
Rb x 0 {rb}
Gcg outp x 0 x {gmt}
Rncg ncg 0 1
Gncg outp x ncg 0 {sqrt(gam*gmcg)}
Rcg outp 0 {rcg}
Rg x g {rg}
Gcs outn 0 g 0 {gmcs}
Rncs ncs 0 1
Gncs outn 0 ncs 0 {sqrt(gam*gmcs)}
Rcs outn 0 {rcs}
.options temp=16.85 tnom=16.85 sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* set 1: gmt = 1/Rs, no R_X or R_B (1e15 ohm), balance gm_CS R_CS = gmt R_CG
noise v(outp,outn) V1 lin 2 1e6 2e6 1
setplot noise1
wrdata nc_ideal_1.txt inoise_spectrum onoise_spectrum onoise_rs onoise_rx onoise_rb onoise_rcg onoise_rcs onoise_rg onoise_rncg onoise_rncs
* set 2: design-like values, balance gm_CS R_CS = gmt R_CG, residual CG noise
alterparam gmt=17m
alterparam gmcg=14.5m
alterparam gmcs=55m
alterparam rcg=370
alterparam rcs=114.3636364
alterparam rx=400
alterparam rb=2k
alterparam rg=8
alterparam gam=1.3
reset
noise v(outp,outn) V1 lin 2 1e6 2e6 1
setplot noise3
wrdata nc_ideal_2.txt inoise_spectrum onoise_spectrum onoise_rs onoise_rx onoise_rb onoise_rcg onoise_rcs onoise_rg onoise_rncg onoise_rncs
* set 3: far from balance, large residual CG noise
alterparam gmt=25m
alterparam gmcg=21m
alterparam gmcs=40m
alterparam rcg=300
alterparam rcs=300
alterparam rx=330
alterparam rb=1k
alterparam rg=20
alterparam gam=2
reset
noise v(outp,outn) V1 lin 2 1e6 2e6 1
setplot noise5
wrdata nc_ideal_3.txt inoise_spectrum onoise_spectrum onoise_rs onoise_rx onoise_rb onoise_rcg onoise_rcs onoise_rg onoise_rncg onoise_rncs
.endc
.end
