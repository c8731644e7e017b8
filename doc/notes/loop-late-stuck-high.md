# Phase detector fit read one code at every offset

## Failure

The first fit of the phase detector in the loop bench read the pattern 1010...10 (16 ones) at every phase offset (typical corner, schematic). That is the raw pattern of the chain at rest, not a measurement.

## Cause

The 3.2 GHz stand-in for ring phase 0 started with its first rising edge after the reference edge. With `uic`, the resampler's output came up high at time zero and no clock edge sampled the reference while it was low, so Late never rose after Early and the latches were never opened and closed around the edge.

## Fix

The stand-in clock now runs from time zero, so the resampler samples the low reference several times and Late is low before the reference edge. The same fit then read codes 3 to 31 over 40 to 245 ps of offset, about 7 ps a code.
