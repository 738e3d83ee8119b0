# sanquadclock: bring-up from the host

`sqc_bringup()` (fw/sqc_bringup.h, fw/sqc_bringup.c; C99, no allocation, no call but the
host's callbacks) takes the IP from any state to READY through the logic's APB registers, or
says why it could not. The register map, its fields and the sequencer's states stand in the
header under the RTL's names (SQC_A_CTRL, SQC_OVR_ICP_SHIFT, SQC_S_IQ_TRIM, ...).

## The call

```c
sqc_io_t io = { host_read, host_write, host_wait_us, host_ctx };
sqc_result_t r;
sqc_rc_t rc = sqc_bringup(&io, NULL, &r);   /* NULL: full calibration, pump code 4, wait 8 */
```

- `read(ctx, addr, &data)` and `write(ctx, addr, data)` return 0 for a completed transfer and
  non-zero for an error (PSLVERR, or the host's own bus fault); `wait_us(ctx, us)` returns
  after at least `us` microseconds.
- `sqc_config_t` holds what the sequence runs with: the CTRL override and detector-off bits,
  the override values (band, tail code, the full 10-bit trim code `SQC_TRIM_CODE(c, f)`, coarse
  c 0-15 and fine f 0-63, qflip, amplitude code 0-31), the pump current code (0-7) and the
  amplitude step's settling wait a code (0-31 reference cycles).
  `SQC_CONFIG_DEFAULT` is full calibration: no override, detector on, trim {8, 32}, pump code 4,
  amplitude code 16 (used only with its override) and a wait of 8 cycles (64 ns). A
  configuration built by hand sets the wait too: 0 leaves the peak detector one cycle.
- `sqc_result_t` is the end state, written on every return: STATUS, CODES and TRIMF as last
  read, and from them the state, failure code, ready, locked, the sticky loss-of-lock and
  vc-near-an-end flags, band, tail code, the full trim code in force (TRIMF), rotation sense,
  qflip and the last band-search count, the core-current DAC's code and the amplitude-low
  warning, the coarse code the trim search chose and its two fine flip codes (TRIMF); the
  polls taken, the poll that first saw lock, and the waits summed.
  `sqc_rc_name()` gives a code's name.

## The registers

The logic's APB registers (rtl/sqc_regs.sv, whose header comment is the reference; 32-bit,
byte addresses, no wait states; any other address answers PSLVERR and reads 0). The trim code
is 10 bits, {coarse c[3:0], fine f[5:0]}: c units on core I's main tank and 15 - c on Q's, f on
I's tapped bank and 63 - f on Q's; reset and untrimmed {8, 32} (0x220).

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] band override, [1] tail-map bypass, [2] trim override, [3] qflip override, [4] detector off, [5] amplitude code override, [8] restart (write 1; reads 0) |
| 0x04 | OVR | rw | [3:0] band, [7:4] tail code, [17:8] trim {coarse [17:14], fine [13:8]} (reset {8, 32}), [20] qflip, [26:24] pump current code (reset 4) |
| 0x08 | STATUS | ro | [0] ready, [1] loss of lock (sticky, write 1 clears), [2] vc near an end while locked (sticky, write 1 clears), [3] locked, [7:4] state, [10:8] failure, [11] sense, [12] qflip, [13] amplitude low |
| 0x0C | CODES | ro | [3:0] band, [7:4] tail code, [25:16] last band-search count, [30:26] amplitude code ([15:8] read 0: the trim code is TRIMF's) |
| 0x10 | TRIMF | ro | [5:0] fine flip code, chop phase Q, [13:8] fine flip code, chop phase Qb, [19:16] the coarse code the search chose (reset 8), [29:20] the full trim code in force {coarse [29:26], fine [25:20]} |
| 0x14 | AMP | rw | [4:0] amplitude override code (reset 16), [12:8] the amplitude step's wait a code (reset 8) |

With the trim's second cut (10 bits), OVR's qflip moved from [16] to [20], its pump code from
[22:20] to [26:24], and the trim code in force from CODES [13:8] to TRIMF [29:20].

## The sequence

1. OVR is written (override values, pump code) and read back; then AMP (amplitude override
   code, the amplitude step's wait).
2. CTRL is written with the override bits and restart in one transfer: the logic's sequence
   starts from RESET with them in force (RESET, BIAS_WAIT, AMP_CAL, SENSE, BAND_SEARCH,
   LOOP_ACQ, LOCKED, IQ_TRIM, READY: sanquadclock: architecture, section Modes; AMP_CAL, the
   amplitude step, reads state code 9 in STATUS, after the others).
3. The sticky flags (loss of lock, vc near an end) are cleared, after the restart so that
   nothing of an earlier run is left; CTRL is read back.
4. STATUS is polled, a wait of 1 us before each read. The limits are counts of polls, from the
   plan's budget against the specification's 20 us (lock time: cold start to lock, band
   search included): lock by poll 10 (10 us), READY by poll 16 (16 us). Poll k comes at least
   k us after the restart, so a limit is declared only once its budget has passed.
5. CODES and TRIMF are read for the end state.

The logic is left as it ended: after a timeout the sequencer runs on (the logic's own lock
limit is 8.2 us from pump on, after a band search of up to 6 us, so it can come later than the
host's 10 us), and a new call restarts it.

The trim search (IQ_TRIM) takes 24 readings of the I/Q detector, 408 reference cycles (3.3 us)
at the logic's defaults: four coarse trials in both chop phases, then each chop phase's fine flip.
The coarse trials are judged against the design's polarity (below the null chop phase Q reads 1
and Qb 0), not against a reading at the trim's bottom end: at ss the two oscillator cores are out
of lock at both ends of the trim, where the detector reads its offset alone (design notes: trim,
the two cores slip at the trim's ends at ss; logic, the coarse reference from the design). A
coarse trial that itself lands past the cores' locking range still reads as the null's far side:
in the plant with a locking range of +-2.0 % of C_m, a sample whose tanks differ by less than
-1.65 % ends in TRIM_RANGE (the same note gives the counts).

## Return codes

Codes 1-4 are the logic's own failure codes (STATUS.fail), passed through unchanged; 5-7 come
from the host's side of the call; 8 is the logic's AMP_RANGE (STATUS.fail 5), numbered after
the host's codes so that no earlier value moved.

| code | name | what it means | what the host does |
|---|---|---|---|
| 0 | SQC_OK | READY: locked at 4.0 GHz, I/Q trimmed, the rotation sense read again after trim and the outputs in the order I, Q, Ib, Qb | start the link; watch STATUS's sticky flags: loss of lock (the logic searches again by itself and ready drops meanwhile) and vc near an end (recalibrate at a link idle) |
| 1 | SQC_ERR_BAND | the band search found no band whose count lies within 4 counts (62 MHz at 4.0 GHz) of the target, or the divide-by-16 tap does not run | check the reference (125 MHz) and supply; a repeat that fails again means the oscillator's range misses 4.0 GHz or its divider is dead: the part is out of its range |
| 2 | SQC_ERR_LOCK_TIMEOUT | no lock within 10 us of the restart (the host's count), or the logic's own limit reached; also a lock lost and not found again within 16 us | check the reference; retry once; a pump code (`icp`) other than 4 may be tried; `r.state` says where the sequence was |
| 3 | SQC_ERR_TRIM_RANGE | at the coarse code the search chose, a chop phase read the same decision at fine codes 0 and 63: the untrimmed I/Q error, or that phase's flip, is past the trim's reach (TRIMF's coarse code 0: the tanks' null lies below the trim's bottom end, 15: above its top end), or, at ss, the two cores slipped at the coarse trials (see below) | the clock runs locked but the quadrature is not trimmed; the link may run degraded with the trim overridden (CTRL trim override, OVR trim) or the part be rejected |
| 4 | SQC_ERR_SENSE | the two reads of the rotation sense disagreed (at the start, after a band change, or after trim): the rotation is marginal | retry; a repeat means the oscillator is not in a steady quadrature mode; the output order may be forced with the qflip override |
| 5 | SQC_ERR_READY_TIMEOUT | locked within 10 us, but not READY by 16 us (the trim or the sense re-read did not finish) | retry; `r.state` says where it stopped |
| 6 | SQC_ERR_BUS | a register access failed, OVR or CTRL read back other than written, or STATUS held what the logic cannot hold (no such state or failure code, a failure code outside FAIL, ready outside READY) | the register path is broken (clock, reset, address decode): no other field of the result is to be trusted |
| 7 | SQC_ERR_ARG | a null pointer (io, a callback, out) or a configuration value outside its field (pump code over 7, band over 15, trim over 63, amplitude code or wait over 31, CTRL bits beyond the overrides) | a host bug: no register was touched |
| 8 | SQC_ERR_AMP_RANGE | the amplitude step found no core-current code whose swing stays below the peak detector's target: even code 0 read above it (the sequence stops in FAIL with code 0, the least swing, before the sense read and the band search) | the swing at the smallest current would take the devices past their stress rating: reject the part, or run it by hand with the amplitude override (CTRL amplitude override, AMP code) at a code whose swing has been judged safe |

The amplitude step's other outcome, the swing below the target even at code 31, is no failure:
the step keeps code 31, raises STATUS's amplitude-low bit (`r.amp_low`) and the start goes on;
the core then runs at full current with less swing than planned (less margin on start-up and
phase noise), which the host may log.

## Where it is tested

`make fw-test` (in `make test`) runs the C unit tests on a fake register file, and
`make bringup` runs the library through ctypes on the logic's RTL around the behavioural
plant: sanquadclock: the benches and how they measure, section bringup.
