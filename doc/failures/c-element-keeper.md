# Handshake C-element held by its keeper at ss -40 C

## What was seen
In the first front-end run at the ss corner, -40 C and VDDL 1.5 V, the C-element output q stopped at 0.35 V and a never rose.

## Cause
The keeper (0.42/1 um thin devices) was about as strong as the two series thin pfets (0.84/0.15 um) of the pull-up stack, which are weakest at low VDDL and cold.

## Fix
The keeper was lengthened to 0.42/4 um and both stacks widened (pfets 1.68 um, nfets 0.84 um). q now settles at the rails at every corner.
