# osc: the trim's code inverters over the 1.90 V margin at ff

**What failed.** With the trim units on tapped nodes (second cut), the osc bench's stress at ff
(1.89 V) stayed at 1.900-1.906 V at every amplitude code from 1 to 8, over the 1.90 V margin of
design review T2: between the output tb5 and the input t5 of core I's bit-5 code inverter
(development runs of benches/qvco_study.py --cand first --what stress at ff with SQC_AMP=2 and 8,
on the schematic of the second cut; inverter outputs with 50 fF each).

**Cause.** An inverter holds its supply between input and output (1.89 V at ff); the 32 units of
bit 5 couple the tanks' common-mode swing at 2 f_o onto its output, which rides 10-15 mV over
the supply through the minimum pfet.

**Fix.** 200 fF (MIM 10 x 10 um) on each inverter output: 1.894 V at code 2; from code 8 on the n
pair's drain (the tank's top) binds instead (1.9006 V), which the amplitude code bounds.
