# Phase multiple of the drawn bridge

The lumped half bridge (the drive, R and C in series to node x, C from node x to ground, and R plus the
input resistance kR to the virtual ground) passes I / V = 1 / (Z1 + Z2 + j omega C Z1 Z2) with
Z1 = R (1 - j/u) and Z2 = (1 + k) R, which is

    I / V = 1 / (R [(3 + 2k) + j (u (1 + k) - 1/u)]),   u = omega R C

R follows temperature while k and C stay fixed, so du/dT = alpha u and the fundamental's phase moves
by alpha times

    m(u, k) = -(u (1 + k) + 1/u) / (3 + 2k) / (1 + ((u (1 + k) - 1/u) / (3 + 2k))^2)

At u = 1 this is the datasheet's -(2 + k) / (3 + 2k) / (1 + (k / (3 + 2k))^2), -0.662 at k = 0.038.
The block runs at tt give R = 119.99 kohm, C = 1.873 pF and an input resistance of 4.586 kohm, so
u = 0.706 and k = 0.0382, where m is -0.666. At this k no u gives more than 0.668 in magnitude (0.667
at u = 1.63), so the lumped bridge cannot give the model's -0.829 at any drive frequency. The model test
`test_phase_multiple_of_the_lumped_bridge` holds the model to m(u, k) within 0.2 % at u = 0.7 and
u = 3 with every parasitic removed.

## Runs

Every run is the model (`model/pastel_model.sv`) with the command line of the modulator bench's model
run at tt on the extracted core (its model.log from `signoff sim signoff/pastel_bridge.toml modulator
--corner tt`, 2026-12-20), with 64 decisions, no sweep, and the parameters of the second column
changed. The figure is the model's `alpha_multiple`,
the slope of the fundamental's phase over alpha at 27 C.

| Run | Changed from the tt set | alpha_multiple |
|---|---|---|
| full | nothing | -0.8294 |
| no_section | c_section = 0 (the ladders' inner nodes, 105.8 fF each) | -0.7414 |
| no_end | c_end = 0 (node a, 267.9 fF) | -0.7842 |
| no_node_out | c_node_out = 0 (the output node, 176.1 fF) | -0.8172 |
| no_node_x | c_node_x = 0 (node x, 319.6 fF) | -0.8194 |
| no_bodies | c_section, c_end and c_node_out = 0 | -0.6784 |
| no_bodies_node_x | the same and c_node_x = 0 | -0.6651 |
| no_drive_r | r_drive = 0 (211.4 ohm) | -0.8298 |
| no_skews | skew_drive and skew_dem = 0 (1.0 and 1.25 ns) | -0.8294 |
| no_loading | r_input = 0 (4.586 kohm) | -0.8301 |
| steps8192 | 8192 time steps a period instead of 4096 | -0.8296 |

The same set with all four capacitances, the drive resistance and the skews removed is the lumped
bridge. Each run below puts one of them back.

| Run | Put back | alpha_multiple |
|---|---|---|
| lumped | nothing (m(0.706, 0.0382) = -0.6658) | -0.6655 |
| lumped_sections2 | nothing, two sections a resistor instead of five | -0.6655 |
| only_section | c_section | -0.7612 |
| only_end | c_end | -0.7168 |
| only_node_out | c_node_out | -0.6781 |
| only_node_x | c_node_x | -0.6787 |
| only_drive_r | r_drive | -0.6651 |
| only_skews | skew_drive and skew_dem | -0.6655 |
| lumped_unloaded | nothing, and r_input = 0 | -0.6695 |

## Reading

The capacitance to ground along the resistor ladders makes the difference. The inner nodes' body
capacitance, node a and the output node together move the multiple from -0.678 to -0.829, 0.151 of the
0.164 between the lumped bridge and the full model, and node x adds the other 0.013. These capacitances
do not follow temperature, and the time constants that they form with the resistors grow with R, so
each adds phase slope that the lumped derivation does not have. Their effects nearly add: 0.096, 0.051,
0.013 and 0.013 alone against 0.164 together.

The drive resistance, the skews and the input resistance each move the multiple by less than 0.001,
and the time step by 0.0002. The drive's harmonics cannot enter this figure, which is read from the
fundamental of the bridge current. They enter the bitstream slope instead. The choice of u = 1 in the
datasheet's derivation accounts for 0.003 of the difference.
