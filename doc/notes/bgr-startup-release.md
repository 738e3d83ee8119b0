# bgr: start-up let go before the core ran, at ss, -40 C

**What failed.** The first start-up of sqc_bgr (a weak always-on pfet lifting node st, an nfet
pulling the sources' gate vg down while st is high, and an nfet with its gate on vbg pulling st
low) let go at ss_cold: after 3 us vbg sat at 0.735 V against 1.212 V at the operating point
(`SQC_CORNER=ss_cold python3 benches/bgr.py`: "bgr did not start"; on the working state before
commit 0d4e38f). It started at tt.

**Cause.** At under 1 uA the branch of R2 and Q3 already puts vbg near Veb (0.7 V at -40 C), which
turned the vbg-gated release on; the amplifier's tail (a copy of the sources) then carried under
1 uA, too little for the lvt pair to pull the loop up, and the cell rested with a and b 40 mV
apart (VT ln 8 with no current in R1).

**Fix.** The release senses current, not voltage: Ps (half a source) into a diode Mon, mirrored
by Ms3 against Ms1 (0.3-1.5 uA over the corners, l=20); st falls only once the core carries about
3 uA. After it (`SQC_CORNER=<c> python3 benches/bgr.py`, commit 60bc986; doc/crossings.md) vbg
starts from a 100 ns supply ramp within 2.7-4.7 us at tt, ss, ff and the four crossings.
