Sense-amplifier offset, 1000-sample Monte Carlo
===============================================

Schematic
---------

The offset bench (benches/offset.sp) was run on the ml_sense schematic at tt with 1000 fixed-seed mismatch samples by ``make mc-full``, on 2026-12-24 at commit 5adca12 with local changes. Each sample is the signed trip point of ML - VREF from the bench's bisection.

======================  ======================
figure                  value
======================  ======================
samples                 1000
mean                    -0.37 mV
sigma                   10.66 mV
3 sigma about the mean  32.36 mV (limit 45 mV)
largest magnitude       -38.62 mV (sample 138)
samples beyond 45 mV    0
======================  ======================

This file is written by ``python -m didcam.measure.mc_summary`` from the run folders; do not edit it.
