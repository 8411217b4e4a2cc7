# Supply disturbance at code 255

The `disturb` bench puts a 50 mV, 10 MHz square wave with 1 ns edges on VDD in fast mode and now takes codes 0,
128 and 255, and the stretch row reads the worst. On the even-tap index decoder and its redrawn core (commit
befe382) the row gives 1.064 LSB at ss_cold, code 255, against the 1 LSB limit. Codes 0 and 128 stay at or under
0.85 LSB at every corner. The row is a stretch row and gates nothing. Three tries in the output buffer did not
meet it without a cost to another figure, so it stands in the pending list with 1.064 LSB.

Every figure here is from the schematic of the decoder, bias block, fine string, fine tree and output buffer,
with the extracted core. The row's figures come from

    signoff sim signoff/blatap.toml disturb stability settle speed_step psrr obuf_block --corner tt,ss_cold,ss_hot,ff_cold -j 2

run on the committed output buffer and on the buffer of the third try. The tries themselves were single runs at
ss_cold, code 255, of scratch copies of the `disturb` deck with the output buffer inlined under another name.

| corner | code 0 | code 128 | code 255 |
|---|---|---|---|
| tt | 0.68 | 0.58 | 0.78 |
| ss_cold | 0.85 | 0.67 | 1.06 |
| ss_hot | 0.61 | 0.55 | 0.67 |
| ff_cold | 0.76 | 0.61 | 0.89 |

Figures in LSB. On the main line's decoder (commit 62e9c93) the same bench gave 1.093 LSB at ss_cold, code 255,
and with the decoder's 21 fF compensation units (commit 7c14f6b) 1.069 LSB there (0.85 and 0.70 LSB at codes 0
and 128).

## Where the square wave enters

A scratch deck fed the square wave to one block's VDD at a time, with every other block on a clean VDD (ss_cold,
code 255, merged design):

| square wave on | VOUT, LSB | VE, LSB | FI, LSB |
|---|---|---|---|
| every block | 1.061 | 1.771 | 1.940 |
| every block but the output buffer | 0.956 | 1.712 | 1.827 |
| drawn core (coarse trees, isolation buffers) | 0.424 | 1.227 | 0.904 |
| decoder (select line levels) | 0.305 | 0.503 | 0.718 |
| fine tree (switch wells) | 0.279 | 0.333 | 0.693 |
| output buffer, all but its output device | 0.217 | 0.063 | 0.304 |
| output buffer, output device XM7 alone | 0.084 | 0.005 | 0.030 |
| bias block (on the main line's decoder) | 0.000 | 0.000 | 0.000 |

The peaks do not add, since they come at different phases. The isolation buffers move VE and VO by about
±8 mV, and the output buffer follows FI with its 3 MHz closed-loop bandwidth. The output buffer's own share is
small, and without it the rest still gives 0.956 LSB. In the output buffer the square wave kicks the tail through
the capacitance of XM5 to VDD (its drain junction, and its gate, which follows VDD through XCIB). IN, which the
fine tree drives through tens of kOhm, follows the tail through XM1's gate capacitance by about 1.5 mV, and the
loop answers that error.

## Attempts

| # | change in the output buffer | code 255, ss_cold | why it failed |
|---|---|---|---|
| 1 | 0.3 pF MIM from the tail to VSS | 1.239 LSB (main line's decoder, 1.093 without it) | the kick on IN halved (0.33 to 0.16 LSB), but the tail's new pole delayed the loop and VOUT moved more |
| 2 | XMB and XM5 in a well fed from VDD through 300 kOhm and 1 pF | 2.458 LSB | the well lags VDD, and the body effect turns that lag into a ripple on the gate line IB, which XM7 passes to OUT at full gain |
| 3 | 0.25 pF MIM from the tail to OUT (XCT) | 0.951 LSB | meets the row at every corner and code, but costs 2.1 degrees of phase margin and up to 2 % of slew (below) |

In the third try the tail is tied to OUT, which the load holds, so the supply edge no longer reaches IN. The
capacitor carries no charge in a rising step, where the tail follows OUT. Its size was scanned at ss_cold, code
255: 0.1 pF gave 0.996 LSB, 0.25 pF 0.951, 0.5 pF 0.953 and 1 pF 1.009 LSB. With 0.25 pF the four corners
gave:

| figure | without XCT | with XCT |
|---|---|---|
| disturb, worst (ss_cold, code 255) | 1.064 LSB | 0.951 LSB |
| pm_out, worst (ff_cold, fast) | 71.48 deg | 69.34 deg |
| pm_fast_deg of `obuf_block`, tt / ss_cold / ss_hot / ff_cold | 77.05 / 82.51 / 82.13 / 68.88 | 75.07 / 80.03 / 80.05 / 67.12 |
| slew_rise_v_us of `obuf_block`, ss_hot | 4.16 | 4.12 |
| slew_fall_v_us of `obuf_block`, ss_hot | 4.43 | 4.33 |
| settle_fast, worst (ss_hot) | 0.903 us | 0.901 us |
| speed_peak, worst (ff_cold) | 0.573 LSB | 0.557 LSB |
| psrr_1m, worst (ss_hot) | 28.28 dB | 28.32 dB |

The phase margin and the slew rate are figures that the design would give up to meet the stretch row, so XCT was
not committed. Putting it in is one line in the output buffer, before XM1:

    XCT TAIL OUT cap_cmim w=13u l=13u  ; 0.25 pF

Most of the disturbance comes from the drawn core, the decoder's select lines and the fine tree's switch wells.
Those blocks are the places to mend it, for example with the isolation buffers' gate line held to VDD as XCIB
does in the output buffer, or the fine tree's wells on a filtered supply. Neither was tried here.

With the isolation buffers' mirror at 2.5/12.5 um in place of 4/20 um, a change made for their phase margin and
not for this row, the row reads 0.909 LSB at ss_cold, code 255, in the CI sign-off run at cfa80fe (extracted
core), and is met. Which of the buffers' changes moved it was not traced.
