# ==========================================================================
# sqc_jitter.py: the jitter figure by source, from each block's own figures
# ==========================================================================
"""Each source's phase density at the 4.0 GHz output (rad^2/Hz, one-sided), every one an
estimate, from figures that each block's own bench step measured:

    reference  S_ref(f) |H(f)|^2                       S_ref: the stated reference, x N in H
    pfd        2 sigma_pfd^2 edges (2 pi f_ref)^2 / f_ref |H|^2   its two paths, white edge jitter
    pump       S_i(f) (2 pi / I_cp)^2 |H|^2           time-averaged pump current noise
    divider    the same with sigma_div, one edge a reference cycle, where
               sigma_div^2 = sum_k (v_n,k / SR_k)^2   over the divider's own stages
    r1         R1's 4kTR through the filter and 2 pi K_VCO / s, |E|^2
    vco        S_vco(f) |E|^2                         the oscillator's ISF and sources
    buffers    2 (2 pi f_o sigma_buf)^2 / (2 f_o)     two edges a cycle, after the loop, where
               sigma_buf^2 = sum over its two stages of (v_n,k / SR_k)^2
    pushed     k^2 x(f)^2 / f^2 |E|^2                 a bias or supply source x(f) (spot noise)
                                                       through the measured pushing k (Hz per x)

H = N G / (1 + G) and E = 1 / (1 + G) are the loop's transfers (sqc_pll).
"""
import sqc_pll as P


def noise_by_source(loop, f, ref_sphi, sigma_pfd, s_pump, sigma_div, sigma_buf, vco_sphi,
                    pushed=None, temp_c=27.0, pfd_edges=2):
    """Each source's density at the output (rad^2/Hz on grid f), as a dict.
    ref_sphi: the reference's phase density (rad^2/Hz at f_ref) on f; sigma_pfd, sigma_div,
    sigma_buf: each block's own edge jitter (s rms, one edge of each of the pfd_edges PFD paths
    a reference cycle, one divider edge a reference cycle, the buffer's at each of the output's
    two edges a cycle); s_pump: the pump's time-averaged current noise on f (A^2/Hz);
    vco_sphi: the free-running oscillator's S_phi on f; pushed: {name: (table, k_push)} for
    the bias and supply sources (sqc_pll.pushing_noise)."""
    f_out = loop.n * loop.f_ref
    out = {
        "reference": P.shaped(loop, f, "input", ref_sphi),
        "pfd": P.shaped(loop, f, "input", P.timing_noise_input(loop, sigma_pfd, edges=pfd_edges)),
        "pump": P.shaped(loop, f, "input", P.pump_noise_input(loop, s_pump)),
        "divider": P.shaped(loop, f, "input", P.timing_noise_input(loop, sigma_div, edges=1)),
        "r1": P.r1_noise_output(loop, f, temp_c),
        "vco": P.shaped(loop, f, "vco", vco_sphi),
        "buffers": P.shaped(loop, f, "output", P.edge_noise_output(sigma_buf, f_out, edges_per_cycle=2)),
    }
    for name, (table, k_push) in (pushed or {}).items():
        out[name] = P.shaped(loop, f, "vco", P.pushing_noise(f, table, k_push))
    return out
