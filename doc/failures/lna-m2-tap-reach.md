# M2's middle out of a tap's reach

## What failed

Magic's DRC flagged M2's middle fingers as more than 15 um from a p-tap (LU.2) once its side taps gave way to the met2 ring that feeds its gate joins from C1.

## Cause

M2 is 14.4 by 24 um, and the guard ring round M1, M2 and the loads runs 10 to 16 um from its middle.

## Fix

A p-tap across the top of M2, between it and the loads, on the four vss verticals.
