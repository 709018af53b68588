# wicklay

## 1. Design

wicklay is a Python library of layout primitives for memory work on sky130A. Each cell is described in a YAML file under `cells/`, and the library draws it with `klayout.db` into GDS, with a LEF for cells that are placed by abutment.

The first design built with it is an asymmetric 6T SRAM after the paper "Stable and Low Power 6T SRAM". The bitcell is written through a write bitline and a write word line, and it is read through a separate read bitline and read word line.

The bitcell has the following signals.

| signal | role                                  |
| ------ | ------------------------------------- |
| WWL    | write word line                       |
| WBL    | write bitline                         |
| RWL    | read word line                        |
| RBL    | read bitline, precharged before read  |
| VDD    | supply                                |
| VSS    | ground                                |

Every cell is either a tile or a block. A tile is drawn once and placed by abutment with its mirror images, and it gets a LEF. A block is assembled from tiles and primitives. The library holds the cells below.

| cell             | kind  | schematic                      |
| ---------------- | ----- | ------------------------------ |
| `bitcell_asym6t` | tile  | drawn in `xschem/`             |
| `strap_bitcell`  | tile  | drawn in `xschem/`             |
| `bitcell_quad`   | block | typed out by its generator     |
| `array_8x8`, `array_8x16`, `array_2x2`, `column_16` | block, words by bits in a p-tap ring | typed out by the tiler |
| `write_assist` | block, cell supply collapse and word-line boost | drawn in `xschem/` |
| `assisted_2x2` | block, `array_2x2` on VDDC below `write_assist` | typed out by its generator |
| `mos_nfet`, `mos_pfet`, `pair_nfet`, `strap_ptap`, `ring_nfet`, `ring_pfet` | block, primitive sample | drawn in `xschem/` |
| `chain_n2_rbl`, `chain_n2_wbl` | block, inverter chain of two stages sized on its extracted load | typed out by its generator |
| `write_driver`, `read_amp` | block, periphery on the chain generator: WBL from DIN, DOUT from RBL | typed out by its generator |
| `precharge` | block, pfet that holds RBL at VDD while PRE_N is low | drawn in `xschem/` |
| the same with `_x`, and `ring_nfet_y` | block, sample beside its mirror image | typed out by its generator |
| `example_pfet`, `example_nfet`, `example_pair`, `example_strap`, `example_ring`, `example_ring_x` in `examples/cells/` | block, primitive of a user's folder | typed out by its generator |

An array's description gives its `rows` (words, each on a write and a read word line) and `columns` (bits, each on a write and a read bitline). The tiler lays each word along the bitcell's word lines, ends every row of tiles with a strap at each side, adds straps between words where `tap_distance` needs them, rings the core with a p-tap guard ring, and brings every pin out on met2 to the routing grid: bitlines on the left edge, word lines on the bottom edge, VDDC and VSS on the top edge. The cells hang on the array's own supply VDDC, which the write assist lowers while a write is on.

`python -m wicklay check` runs the own layout checks on every built cell: the tile outline, the met2 pins against the grid and the cell's netlist, the tap distance, the guard-ring closure and the stage ratio of each inverter chain. The pin check reads the netlists in `build/spice/` and the chain check the extracted netlists in `build/extracted/`, so `make check` builds and extracts them first, and it also runs the pin, tap and ring checks on the examples. `make check-rings` and `make check-chains` run the ring and chain checks alone. The rules are given in the datasheet, Section 2.5.

A chain is sized on the extracted capacitance of its load and of its own output, so `make all` draws the chains after the other cells, with `signoff extract` between two passes (datasheet, Section 2.6).

The built views are written under `build/`, which is never committed.

| view      | folder         | written for                |
| --------- | -------------- | -------------------------- |
| layout    | `build/gds/`   | every cell in `cells/`     |
| abstract  | `build/lef/`   | every tile, array, assist, chain sample and periphery cell |
| netlist   | `build/spice/` | every schematic, and every other cell whose generator types one |
| behaviour | `build/verilog/` | every array, from its description alone |
| extracted | `build/extracted/` | every chain and the cell that loads it, by `signoff extract` |

## 2. Your own cell

A cell of one's own is described in a folder of one's own, under `cells/`, with the file named after the cell. The example below is a pfet of two fingers with its n-well tap, in `mycells/cells/my_pfet.yaml`.

```
cell:         my_pfet
generator:    mos
tap_distance: 15

device: {type: pfet, w: 0.84, l: 0.18, fingers: 2, tap: true}
```

The generators `mos`, `pair`, `strap` and `ring` draw a primitive as a block with its own taps and its pins on the met2 grid, and `mirror` places a cell beside its mirror image. Their keys are those of the descriptions in `examples/cells/`, which hold one cell of each. Every view is written under `--out`, by default `build/` in the folder.

```
python -m wicklay --root mycells build my_pfet my_ring
python -m wicklay --root mycells netlist my_pfet my_ring
python -m wicklay --root mycells check pins taps rings
```

`build` prints the outline of each cell (`built my_pfet: 2.760 x 2.760 um`) and writes its GDS. `netlist` prints `typed my_pfet` and writes a SPICE subcircuit typed out from the description, with one instance of the kit's device for each finger, as Magic extracts it (`XM1_0 D G S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.18`), and the ports that the pins carry. A cell that has a hand-drawn schematic in `xschem/` keeps the netlist that xschem writes, so `netlist` refuses it. The check prints one PASS, SKIP or FAIL line for each cell and check, and exits 1 on any FAIL.

```
PASS pins my_pfet: 4 met2 pin shapes on the 0.46 um grid, one label on each, 4 ports pinned
PASS taps my_pfet: n-well within 2.104 um of an n-tap, no p-diffusion (limit 15 um)
SKIP rings my_pfet: no guard ring named
```

A bare `check` also runs the outline check of the tiles, which needs the specification's area rows in `signoff/sram.limits.toml`, so in a folder without that file it fails with one line that names the file. A description that cannot be drawn is refused by every command with one `error:` line that names the key (`my_pfet.device.w: 0.415 um is below the least of 0.42 um`), exit 2 and no file written.

`make example` builds the cells of `examples/` into `build/example/`, and `signoff run` judges them with the listed cells (drc, lvs with device sizes against the typed netlists, and pex).

## 3. Tools

The library runs on Python 3.11 with the packages below, pinned in `pyproject.toml`. Every pin is served by PyPI as named. matplotlib is needed only for the datasheet figures (the `plot` extra).

| package    | version |
| ---------- | ------- |
| klayout    | 0.30.12 |
| numpy      | 2.4.6   |
| scipy      | 1.17.1  |
| gdstk      | 1.0.3   |
| PyYAML     | 6.0.3   |
| pytest     | 9.2.0   |
| matplotlib | 3.11.2  |

The netlists, extraction and sign-off use the tools below, which must be on `PATH`. The sky130A PDK is expected under `$PDK_ROOT`.

| tool    | version |
| ------- | ------- |
| xschem  | 3.4     |
| ngspice | 45      |
| Magic   | 8.3     |
| Netgen  | 1.5     |
| KLayout | 0.30    |
| Icarus Verilog | 13 |

The sign-off command `signoff` is needed by the project but is not shipped with it.

## 4. Build and test

Every view is set up and built from the repository root with one command.

```
pip install -e '.[test,plot]' && make
```

The tests are run with the following command.

```
make test
```

## 5. Testbenches

The testbenches are plain ngspice decks in `benches/`. `signoff` runs them on the extracted cells at every corner of the specification, and the post script `python -m wicklay.measure` turns the tables that a deck writes into figures. They are listed in the table below.

| testbench          | conditions                                     | figures                                                                                                 |
| ------------------ | ---------------------------------------------- | ------------------------------------------------------------------------------------------------------- |
| `hold.sp`          | both word lines low, bitlines at VDD           | `snm_mv`, `lobe_q0_mv`, `lobe_q1_mv`                                                                    |
| `read.sp`          | RWL and RBL at VDD, WWL low                    | `snm_mv`, `lobe_q0_mv`, `lobe_q1_mv`                                                                    |
| `write.sp`         | WWL at VDD, WBL ramped at 0.18 mV/ns           | `margin_w0_mv`, `margin_w1_mv`, `ncurve_*`                                                              |
| `retention.sp`     | hold, supply from 1.00 V down in 10 mV steps   | `drv_mv`                                                                                                |
| `pattern.sp`       | `array_8x8` on VDDC with `write_assist`, `write_driver` and `precharge`, 8 writes of 7.5 ns then 8 reads of 1.5 ns | `errors`, `unflipped`, `wrong_read`, `disturbed`, `lost`, `wwlK_high_v`, `wbl_high_wK_v`, `rwlK_high_v`, `assist_pj`, `assist_max_pj`, `assist_dip_mv`, `assist_dip_min_mv`, `assist_static_ua`, `read_ns`, `recharge_ns` |
| `pattern_droop.sp` | as `pattern.sp`, VDD 150 mV low in every cycle | as `pattern.sp`                                                                                         |
| `write_assisted.sp` | `assisted_2x2` with the 8x8's loads, timed write with a 5 ns pulse, then the WBL ramps with WE high | `write_ns`, `margin_w0_mv`, `margin_w1_mv`, `dip_mv`, `boost_mv`, `gate_max_v`, `static_ua` |
| `write_driver.sp` | `write_driver` on WBL0 of `column_16` with the assist, WBL edges and two timed writes of the far cell | `wbl_rise_ns`, `wbl_fall_ns`, `wbl_edge_ns`, `wbl_high_v`, `wbl_low_v`, `write_ns` |
| `precharge.sp` | `precharge` on RBL0 of `column_16` from 0 V | `precharge_ns` |
| `read_amp.sp` | `read_amp` with 30 fF on DOUT, RBL swept and ramped | `amp_threshold_v`, `amp_delay_fall_ns`, `amp_delay_rise_ns`, `amp_delay_ns` |

The two pattern decks are written by `make benches` (`python -m wicklay.measure.pattern`) from the table of words that their post script judges against, and are committed.

The datasheet is `doc/datasheet.rst`. Its figures are drawn by `make figures` from the tt runs of the last sign-off.

The bitcell's sizing study is kept in `study/bitcell/`. `study/bitcell/run CANDIDATE.yaml` signs off one candidate description in a copy of the project and writes its figures, and `study/bitcell/screen.py` finds the write of a 1 of resized schematic cells. Both are described in `doc/bitcell_study.rst`. The write assist's study is kept in `study/assist/`: `study/assist/run STEP` runs one step of it on the schematic cell (loads, window, collapse, boost, repair, compare, stretch, mc, paired, resize) and writes its table to `study/assist/records/`, and `study/assist/run extracted_N FOLDER` tabulates a `signoff sim` run of the extracted block. `study/assist/run ones_deck COPY` writes the pattern deck with every word written to eight 1s into a copy of the project, and `study/assist/run ones_N FOLDER` tabulates the highest VWL and WWL of a `signoff sim` run of it, which the block's testbench, with its single write of a 1, does not show. `study/array/run` reads two words of the extracted `array_2x2` together at the five corners and writes `study/array/records/two_words.txt`. The hand checks of the pattern's read time are in `study/pattern/`, and those of the periphery's figures in `study/write_driver/`, `study/precharge/` and `study/read_amp/`. Its results are given in the datasheet, Section 4.

## 6. Sign-off

Sign-off is the run of `signoff run signoff/sram.toml` on the built views. Only a run whose last line is `SIGNOFF PASS` is signed off. Items that are still open are listed in `signoff/pending`, and a run that fails only on those ends with `SIGNOFF OPEN`.
