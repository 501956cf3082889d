# Code inverter leakage at the fast, hot corner

## Symptom

The bias bench drew 33.8 nA from vdd at typical but 74.6 nA at fast_hot and 54.4 nA at fast_hot_lowvdd_caphigh, while every branch current stayed in place.

## Cause

The inverters that give the complements of f3, f4, q0 and q1 used minimum-length devices (PFET W=0.84 L=0.15). With the input high, the off PFET of such an inverter leaks about 21 nA at ff and 70 C. Two inputs were high at code 16 and Q code 2, which accounts for the 42 nA.

## Fix

The inverters now use L=1 devices (PFET W=1, NFET W=0.42). The bias bench draws 33.1 nA at fast_hot and 32.9 nA at fast_hot_lowvdd_caphigh. The series switches were already L=1 or L=2, which also keeps an off fine leg from leaking into the 75 pA of the s leg.
