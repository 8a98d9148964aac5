# Control logic (lirmac_ctrl)

The control logic is built of the kit's standard cells (sg13g2_stdcell). A NOR latch, RUN, is set
by CLK and cleared by DONE (a decision or the fallback). RUN and four copies of it, each one
sg13g2_dlygate4sd3_1 (D) later, make every phase. The macro has no input latch: IN and THR come
from the host's registers, launched at CLK rise and valid from CLK rise + 1.0 ns (t_V) to the next
CLK rise, and TEST is static through a test sequence.

| edge | what moves |
|---|---|
| CLK rises | RUN is set; PHS opens, PHB D + dB later, PHE 4 D later, after t_V (RWL[i] = IN[i] & PHE, TE[k] = THR[k] & PHE, TEH = PHE) |
| CLK falls | CLKC = !CLK & !PHS rises: the strobe. Nothing else moves |
| decision | DOUT is taken by a NOR SR latch behind the outputs' inverters, DOUT from a second copy of q's gate (design notes L9, L13); DONE clears RUN; PHE falls at once, PHB D + dB later, PHS 2 D later, CLKC one gate after PHS |

dB is two buf_1 on PHB's path only, which moves PHB's edges away from the slower PHE path. DONE is
released only when the comparator is back in reset (CLKC low, OUTP = OUTN = VDD). In TEST, PHE is
held off, so the plates stay still and the shorted inputs stay at VCM. The write driver gives
BL = WD and BLB = !WD while WE = 1, and holds both high otherwise.

## Phase gaps and PHE against t_V

The ctrl bench (`benches/ctrl.sp`, written by `benches/column_check.py`) runs the macro through a
write of all ones and three decisions, with IN and THR reaching their new levels at t_V, and a
second copy of the logic whose comparator never decides. PHE margin is PHE's rise less
CLK rise + 1.0 ns; the gaps are the four steps PHS to PHB, PHB to PHE (rise), PHE to PHB, PHB to
PHS (fall) and PHS to the fall of CLKC. Lowest of the three cycles, in ns
(`signoff sim signoff/lirmac.toml ctrl --corner C --at temp=T`, schematic logic, extracted
comparator and trim, the DOUT latch of design note L13, run on commit 8557c1d with that change
alone, before the comparator's C9 change; the CI run of 56ee1a8 gives the same 0.247 ns PHE
margin at ff, -40 C to within 2 ps):

| corner | PHE margin | PHS-PHB | PHB-PHE | PHE-PHB | PHB-PHS | PHS-CLKC | decision | fallback |
|---|---|---|---|---|---|---|---|---|
| ff, 1.32 V, -40 C | 0.245 | 0.331 | 0.700 | 0.323 | 0.206 | 0.092 | 0.73 | 1.24 |
| tt, 1.2 V, 27 C | 0.830 | 0.496 | 1.015 | 0.483 | 0.306 | 0.140 | 1.09 | 1.86 |
| ss, 1.0 V, -40 C | 1.960 | 0.838 | 1.495 | 0.856 | 0.423 | 0.297 | 2.32 | 3.74 |
| ss, 1.0 V, 125 C | 2.339 | 0.922 | 1.830 | 0.911 | 0.543 | 0.272 | 2.10 | 3.55 |

Decision and fallback are counted from CLK fall; the decision is the logic's own detection
(OUTP != OUTN), on inputs of a whole count or more. PHE rises at most 3.34 ns after CLK rise
(ss, 125 C), which leaves the column 6.6 ns to settle before the strobe. The row pin_contract
holds the PHE margin at ff, 1.32 V, -40 C, where the phase chain is fastest.

## Fallback

The fallback is a chain of stacked gates with all inputs tied (nand4, nor4 alternating), each
stage slow in the arming direction (four series devices) and fast in reset (four parallel). The
first stage is also the input gate (CLKC & !decision). A decision, or CLKC falling, resets the
chain through the fast edges faster than the arming edge moves on. A last dlygate4sd2_1 sets the
time at the fast end. After a fallback CLKC stays high, so the flag holds RUN clear until CLKC
falls. The fallback times in the table above come from the same bench. The column bench counts
fallbacks at every corner of its CI run.

## Power

At 50 MHz and 1.2 V every femtofarad that switches each cycle costs 72 nW. The logic's own supply,
split per cell with a 0 V source on each cell's VDD (schematic, tt, 1.2 V, 27 C, the macro on the
power bench's sequence from 65 to 345 ns, 14 decisions), in uW:

| part | second cut | this netlist |
|---|---|---|
| input latch clocks (o, on, three G/H NAND pairs) | 18.1 | 18.2 |
| input latches (a22oi and inv, 21 bits, data) | 8.0 | 7.9 |
| PHE (nand3 and buf_2 on phen) | 6.3 | 6.3 |
| fallback chain with its input gate | 5.6 | 2.7 |
| PHS drivers | 5.0 | 4.3 |
| phase delays D1, D2 | 4.8 | 4.8 |
| RWL gates, TE and TEH gates | 4.4, 1.1 | 4.4, 1.1 |
| PHB path (dB, PHBB, PHB) | 4.3 | 4.0 |
| CLKC, RUN, decision, DOUT | 2.5, 1.9, 2.1, 0.9 | 2.7, 2.2, 2.0, 0.9 |
| total | 64.8 | 61.3 |

The power bench (`signoff sim signoff/lirmac.toml power --corner tt`, schematic, 64 decisions)
gave power_ctrl_uw 64.0 with this netlist against 67.5 (second cut) and 93.9 (first cut). The
input latches and their clocks are the largest part. Removing them is a change of the pin contract
(inputs launched by the host and valid from CLK rise + 1.0 ns).

## Sizing notes

- PHS and PHSB come from one NOR through buf_1 and inv_1, so their edges stay within one stage.
  Size 2 took 0.6 uW more at tt for no gain in the gaps.
- PHBB is a buf_1 (buf_2 took 0.4 uW more), driving 16 plate-precharge gates of 0.5 um and their
  wire, about 18 fF.
- PHE is an inv_2 after the nand3: 21 and2 gates (RWL, TE, TEH) of about 2.5 fF and about 60 um
  of wire over the rows (10 fF estimated).
- CLKC is a buf_2: the comparator's clocked gates (2.5 um) and about 30 um of wire, a 0.1 ns edge
  like the comparator's own bench.
- The comparator's outputs drive only the inv_4 pair XOPB, XONB, whose input load does not depend
  on the stored decision. The latch's set gate (XSRQB, on DOUT's rising path, three gates from
  OUTN) is a nor2_2 and DOUT's gate a nor2_2; the reset gate stays a nor2_1. With inv_2 DOUT rose
  0.02 ns later, with a nor2_1 set gate 0.03 ns later, at ss, 1.0 V, -40 C; the inv_2 pair took
  0.69 uW less at tt (design note L13).
- The write driver's inv_4 (2.96 um NMOS) pulls a bit line low well past a cell's pull-up at ss,
  1.0 V.
