# pfdcp bench: KLU left the PFD's reset loop in a false operating point

**What failed.** With `.options klu` in pfdcp_reset.sp (the issue: the sign-off run in three
quarters of its CPU), the pfdcp bench at tt read `charge_aligned_fc` +29.22 fC a cycle for
aligned edges (Sparse: -1.42), `charge_fc` 35.24 (13.12), `reset_ps` 141.12 (140.15) and
`reset_spread_ps` 6.53 (5.17), at the vmid the bench's own sweep gives (0.865306 V;
`SQC_CORNER=tt python3 benches/pfdcp.py` at 93de3f4 against a copy of fcc945c, side by side).
The same deck under KLU at vmid 0.8653 V, through the bench's own functions, read every figure
the same as Sparse.

**Cause.** The operating point. PFD A's inputs all rest at one level before the first edge, and
its reset loop may sit balanced between levels (design note: PFD operating point between levels).
Under KLU at 0.865306 V ngspice's gmin stepping, true gmin stepping and source stepping all
failed, and its transient op then settled on another state: ref 0.15 mV where Sparse has 0.18 uV,
the reset node 126 uV, the PFD's internal nodes ya and ra2 at 1.079 V where Sparse has 1.568 and
1.406 V. The run passed the benches' log check (the transient op "finished successfully"), and
the four measured periods started from that state.

**Fix.** The decks that hold the PFD keep Sparse: pfdcp_reset.sp, pfdcp_lock.sp,
pfdcp_spur.sp and the model bench's model_pfd.sp (which read the same figures under KLU at tt,
ss and ff, but holds the same loop), and pfdcp_force.sp with them. Their gain under KLU was small
in any case: the pfdcp bench's own transient steps took 32.9 CPU-s under Sparse and 31.5 under
KLU at tt, side by side (the rest of the bench is the oscillator's band search and curve). KLU
stays in the oscillator's transient decks (model_isf.sp, model_push.sp, vc_port.sp), whose
operating points Sparse and KLU found alike at every corner (no stepping failed past gmin).
