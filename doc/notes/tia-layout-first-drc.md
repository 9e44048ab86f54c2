# First DRC of the TIA layout

## What was found

The first drafts of `layout/tia.tcl` gave transistor cells that Magic's full DRC rejected
inside the kit's own generator cells, ten rules in all, among them 408 local-interconnect
spacing errors, LVT PMOS gates shorter than 0.35 um and diffusion narrower than 0.15 um.
Before that, a draft had printed "wrong # args" from inside the generator and still written
a layout.

## Causes

Two things broke the generator. The script had its own procedure named `snap`, which hid
Magic's `snap` command that the kit's MOS procedure calls. And the script switched Magic to
micron units before it drew the cells, while the generator expects internal units (the
kit's `magic::gencell_create` sets them itself, `magic::gencell_makecell` does not). The
layout was still written because `magic::gencell_makecell` only prints a failed draw, and
Magic itself carries on, and exits with 0, after an error in a script.

## Fix

The grid procedure is now `on_grid`, and the script's `generate` procedure takes the steps
of `magic::gencell_makecell` without its catch, with internal units set around the draw.
The whole drawing runs under one catch that exits 1, so `make layout` fails on any error.

## The rest of that run

With the cells mended, Magic found two wiring faults. The vias from the supply jogs to the
rails had no metal2 beyond the cut (met2.5), fixed by giving every via its own metal pads.
The sinks' supply jogs stood 0.28 um from the row's jogs on the vss rail (via1 and met2
spacing), fixed by taking the sinks' sources to the rail through the row's straps. Magic's
full DRC and the kit's KLayout deck have found nothing since.
