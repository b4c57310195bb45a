# IF buffer: level replica without a pair device

## 1. Failure

A replica load fed straight from its tail copy put the output level 4 to 6 % off its target (if_buffer_block, scratch runs).

## 2. Cause

Without the pair device the replica tail ran at a different Vds from the main tails, so its current differed.

## 3. Fix

The replica keeps its own pair device (XMQ, gate at VSS) at a twentieth of a tail, a pair side and a load.
