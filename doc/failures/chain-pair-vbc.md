# Gain pair base-collector voltage at ss_hot

## Failure

With 2 mA of differential current forced through the termination, so that every stage is fully switched, the operating point of rx_chain at ss_hot gave +0.33 V base-collector voltage on the conducting stage-4 pair transistors. The limit is +0.3 V.

## Cause

Each side had one Nx=1 cascode. When a stage is fully switched, that device carries the whole 2.7 mA tail, and its emitter resistance (28.5 ohm for Nx=1 in the kit model) adds about 70 mV to its base-emitter voltage. The pair collector therefore sat well below the base that the previous follower lifts to vcc less one base-emitter drop.

## Fix

Two Nx=1 cascodes are placed on each side. The worst base-collector voltage at ss_hot fell to +0.25 V, and the stage bandwidths fell by 3 to 5 %.
