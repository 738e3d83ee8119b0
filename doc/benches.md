# sanquadclock: the benches and how they measure

One section a bench: what it holds, how it measures, the figures it prints (BENCH.NAME in
the sign-off configuration). The decks are plain ngspice decks in benches/*.sp; each has a thin
Python driver of the same name that sets their parameters, runs searches and measures.

## osc

## ron

## p1

## iq

## pfdcp

## lock

## settle

## model

## rtl
