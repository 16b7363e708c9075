# knit-rail real-number model

`knit_rail_model.sv` stands for the macro behind the sequencer: the 16 x 16 array, the decoder, the
column periphery and the footer. It holds the data, reads and writes it with the timing of the
transistors, and computes each read's bitline split from the read path's equations. It takes the
sequencer's macro-side lines and returns SENSE, so it drops into any bench of `rtl/knit_sequencer.sv`.
It is behavioural SystemVerilog for Icarus (`iverilog -g2012`) and is not meant for synthesis.

| Port | Direction | Description |
|---|---|---|
| ROW[3:0] | input | Registered row address |
| RWL_EN, WWL_EN | input | Read and write word-line enables |
| PRE_N | input | Precharge, active low |
| SAE | input | Sense enable |
| WDATA[15:0] | input | Write data, driven onto WBL |
| SLEEP, WL_HOLD | input | Footer off and word lines held low |
| SENSE[15:0] | output | SR latch outputs, unknown until the first good read |

## Read

RWL_EN rising with PRE_N high starts a read of row ROW. The word line reaches the cells `wl_delay_ns`
later, and the selected stack discharges RBL (stored 0) or RBLB (stored 1) until SAE reaches the latches
(`sae_delay_ns` after SAE) or the word line falls (`wl_fall_ns` after RWL_EN falls), whichever comes first.
With t the time between those events:

    dV_bl = I_stack * t / C_bl                      (at most the precharge level)
    dV_in = dV_bl * C_c / (C_c + C_in)              split at the latch inputs
    t_latch = t0 + tau * ln(V_ref / dV_in)
    SENSE settles sae_delay + t_latch + t_sr after SAE

C_bl is the line as the stack sees it, so it contains the series pair of C_c and C_in. Each stored value
has its own stack current, bitline capacitance and SR delay (the SR latch falls through two NANDs). A
split below `min_split_mv`, the four-sigma offset of the input pair, leaves the bits of that value
unknown. The read access that the model reports runs from the read clock edge, which it takes as
`launch_ns` before RWL_EN arrives, to SENSE at 50%.

A read gives SENSE unknown when ROW changes while RWL_EN is high, RWL_EN and WWL_EN are high together,
SAE rises without a discharge, or SAE rises in power-down or less than `wake_settle_ns` after SLEEP fell.
SENSE holds its value between reads and through power-down.

## Write and power-down

WWL_EN high while SLEEP and WL_HOLD are low writes WDATA into row ROW once it has been high for
`write_ns`. A shorter pulse, or ROW or WDATA changing while WWL_EN is high, leaves the row unknown, as
does a write with RWL_EN high or in power-down. The contents start unknown and are kept through power-down.

## Parameters

The defaults are the typical corner's. To use a fit, give the parameter file as a plusarg:

    vvp bench.vvp +model_params=model.params +model_report

The file holds one `name value` line for each parameter that it sets, and `#` starts a comment line. An
unknown name or a line that is not a name and a number stops the simulation with `$fatal`.
`+model_report` prints the parameters and one line for each read, with its discharge time, both splits
and both predicted accesses.

| Name | Unit | Meaning | Typical |
|---|---|---|---|
| launch_ns | ns | Read clock edge to the control lines at the model | 0.421 |
| wl_delay_ns | ns | RWL_EN to RWL at 50% | 0.411 |
| wl_fall_ns | ns | RWL_EN falling to RWL at 50% | 0.801 |
| sae_delay_ns | ns | SAE to SAE at 50% at the latches | 0.145 |
| i_stack_rbl_ua, i_stack_rblb_ua | uA | Read stack current, stored 0 and stored 1 | 8.86, 8.37 |
| c_rbl_ff, c_rblb_ff | fF | Bitline as the stack sees it | 34.0, 42.4 |
| c_couple_ff | fF | MIM coupling capacitor | 19.94 |
| c_in_ff | fF | Latch input with its reset devices and wiring | 13.17 |
| vp1_v, vp2_v | V | Precharge levels | 0.80, 0.60 |
| latch_t0_ns, latch_tau_ns | ns | Latch delay at `latch_ref_mv`, and its growth with ln(latch_ref_mv / split) | 0.134, 0.0087 |
| latch_ref_mv | mV | Reference split of the latch delay | 100 |
| min_split_mv | mV | Least split that the latch resolves | 30 |
| sr_one_ns, sr_zero_ns | ns | Latch output to SENSE at 50%, stored 1 and stored 0 | 0.125, 0.161 |
| write_ns | ns | WWL_EN to the flipped cell | 0.430 |
| wake_settle_ns | ns | SLEEP falling to VGND below 50 mV | 0.335 |

The typical column and the model's built-in defaults come from the fit on the extracted column at tt in
the sign-off run of commit 1066249 (`make signoff`), rounded. min_split_mv is the design's offset budget and
is not fitted.

## Fit

`python3 -m model.fit` is the `model` bench of `signoff/knit_rail.toml`. At each corner it runs, in one
thread and one after the other:

1. One coupling capacitor of the size that the extracted column holds, charged by a 1 V step.
2. The slice (the extracted column, the decoder, the footer and the other 15 columns' loads) driven by PWL
   sources with 50 ps edges through the sequencer's kit output cells, beside the copy of the routed clock
   tree and register that times the host's launch. It wakes from power-down, writes a 1
   and a 0, and reads rows 5 (all 1) and 10 (all 0) in turn with discharge phases of 2.5, 1.6 and 1.0 ns.
   Each read's address is set two periods ahead of its enable, as the decoder's timing contract assumes.
3. The model in Icarus on the sequencer, with the fitted parameters, writing and reading the same rows.
4. The reference: the slice with the sequencer co-simulated through d_cosim (the benches' host,
   `benches/knit_host.sv`, compiled with `PROGRAM_REFERENCE`), which writes rows 5 and 10 and reads 5, 10 and 5, so that every read moves all four address lines on
   the edge that raises RWL_EN and the last two reads change SENSE0 both ways. Its RBL, RBLB, INP, INN,
   SAE and SENSE0 of column 0 are kept in `model_read.raw` in the run folder.

The fit takes the delays from the word line, SAE, latch output and SENSE crossings of the block reads,
the coupling ratio from the nominal reads' splits over their bitline steps, and each bitline's
capacitance from the charge that VP1 or VP2 gives back in the precharge after a read that moved the line,
less that after a read that did not. Each stack current then meets its nominal split exactly, the SR
delays come from the nominal reads, and the latch's t0 and tau are a least-squares fit over every read
that resolved. `launch_ns` is measured in the same run, which carries the harness's kit-cell copy of the
routed sequencer's clock tree and SAE register (`benches/launch.inc`) at the corner: from the read clock
edge to the start of the 100 ps host step that holds the copy's change, plus the host's one-step guard
(`LAUNCH_GUARD`) and the 10 ps cosim delay, as the host launches the lines. The write time is the slower of
the two writes.

The host sees the copy's change at the start of the 100 ps step that holds it, but a change that lands
within a few ps of a step's end can fall into the next one, which moves that read's lines one step later.

Read access is measured on the reference as the checker measures it, from CLK at 50% on the phase-1 edge
to SENSE0 at 50%. A bit that never reaches its value counts as the whole 10 ns window.
`model.access_error_pct` is the larger of the two values' |model - reference| / reference, and the
specification's limit is 15%. The bench prints it with both accesses and splits of the model and the
reference, every parameter, and its own CPU time. It exits non-zero if a simulation fails or a figure
cannot be measured.

## Results

Each figure below comes from the `model` bench of the sign-off run of commit 1066249 (`make signoff`, one
corner a run), on the extracted column with the decoder and footer as schematics. Model figures are the
model's prediction with that corner's fit, and reference figures are the co-simulated slice read on the
extracted column. CPU is the bench's own count of its simulations, at one thread. The same error is
judged by model_access and model_access_routed.

| Corner | Error (%) | launch_ns | Model access 1 / 0 (ns) | Reference access 1 / 0 (ns) | Model split 1 / 0 (mV) | Reference split 1 / 0 (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 2.913 | 0.421 | 3.317 / 3.350 | 3.411 / 3.451 | 265.6 / 350.0 | 262.8 / 348.0 | 235 |
| ss | 2.002 | 0.673 | 3.806 / 3.869 | 3.883 / 3.936 | 220.8 / 300.8 | 210.0 / 296.7 | 228 |
| ss_hot | 2.417 | 0.678 | 3.802 / 3.845 | 3.889 / 3.940 | 160.6 / 204.1 | 156.9 / 200.7 | 200 |
| ff | 2.173 | 0.340 | 3.131 / 3.154 | 3.201 / 3.222 | 261.2 / 344.9 | 254.4 / 338.4 | 209 |
| sf | 2.133 | 0.593 | 3.586 / 3.652 | 3.649 / 3.731 | 248.5 / 326.9 | 239.2 / 322.2 | 212 |
| fs | 1.697 | 0.601 | 3.612 / 3.635 | 3.674 / 3.696 | 197.1 / 258.4 | 191.4 / 250.5 | 187 |

The planted fault `address_length` (predecoders and row selects at L 1.3 um) was applied to a copy of the
tree and run the same way at tt and ss. The fit did not change, because its block reads settle the
address first, while the reference reads returned the old row's data (splits of -256.7 and -230.3 mV at
tt), so SENSE0 never changed and the error was 65.72% at tt and 62.76% at ss. In the sign-off run of commit
1066249 signoff ran the fault at all six corners and model_access failed under it at every one, as it
must (61.85 to 68.69 %).
