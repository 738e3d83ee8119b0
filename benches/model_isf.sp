* ==========================================================================
* model_isf.sp: oscillator at the lock point, small charge kicks
* ==========================================================================
* The oscillator (instance, codes and tank loads from the driver, as the osc bench has them) at
* the lock band and vc, started in the 'lag' sense. Kicks of charge kick_i*(kick_w + kick_tr)
* across core I's tank (into ip, out of in), one every kick_sep (a non-integer number of cycles,
* so they walk through the cycle), each with its twin across core Q's tank a quarter period
* (kick_dq) later, at the same phase of Q's cycle: the pair moves the common phase alone (a kick
* on one core also detunes I against Q, which relaxes over ~15 cycles and drags the frequency).
* The first kick comes after the start-up's quadrature has settled (~13 ns at tt).
.param kick_i=1m kick_w=3p kick_tr=1p kick_t0=16n kick_sep=1.51n kick_dq=62.5p
.include bench_header.spice
.include bench_cells.spice
.options method=trap
.options klu  ; KLU: a transient deck (a .noise deck keeps Sparse: KLU breaks .noise); doc/benches.md, model
Vdd vdd 0 {vdd}
Ikick in ip pulse(0 {kick_i} {kick_t0} {kick_tr} {kick_tr} {kick_w} {kick_sep})
Ikickq qn qp pulse(0 {kick_i} {kick_t0+kick_dq} {kick_tr} {kick_tr} {kick_w} {kick_sep})
.save v(ip) v(in) v(qp) v(qn) v(xq.cm1) v(xq.cm2) v(xq.cm3) v(xq.cm4) i(vdd)
.tran 1.25p 52n 0 1.25p
.control
run
wrdata isf.txt v(ip) v(in) v(qp) v(qn) v(xq.cm1) v(xq.cm2) v(xq.cm3) v(xq.cm4) i(vdd)
.endc
.end
