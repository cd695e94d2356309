# Front end n-channel row 0.02 um low

## What was seen
The first extraction of the drawn front end (`signoff extract signoff/wooshift_delay.toml wooshift_delay`) found 93 nets where the schematic has 35. Every n-channel source and drain was open, for example "port a lacks 1 nfet_01v8 source/drain".

## Cause
The script places each generated device by the lower edge of its cell, and that offset was read from the written GDS, where the gate contact's npc layer lies 0.46 um below an n-channel diffusion. Magic's own cell boundary, which `move to` uses, stops 0.44 um below it. Every nfet therefore sat 0.02 um low, and the metal1 strips drawn from the row's diffusion edge into the channel ended just short of the device's own contact metal.

## Fix
The n-channel offset is now 0.44 um (the p-channel one, 0.31 um to the n-well edge, was right). The extraction matches the schematic, and the drawing still follows any width or length in the size table, because the offset does not depend on either.
