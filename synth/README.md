# Synthesis check

The small design in `small.v` (module `small_logic`) is an and-or-invert network with six inputs and four outputs. It has no constants, flip-flops or tri-states, so any library with a working set of combinational cells can realise it. Mapping it with Yosys and ABC shows that a library written by the kit can be read and used by a synthesis tool.

## Running the mapping

You map the design onto one Liberty file with `map.sh`, giving the library and an output folder under `build/`:

```sh
synth/map.sh build/lib/tt/zupathcheck_asap7_R_tt.lib build/synth/tt/zupathcheck_asap7_R_tt
```

The script first writes a mapping library for ABC (see below). For a linear library (`delay_model : generic_cmos`, the `_linear.lib` files), whose timing groups hold `intrinsic_rise`, `rise_resistance` and `slope_rise` and their fall twins but no lookup tables, `linear_tables.py` first writes a table copy, because ABC's Liberty reader stops on a library without templates ("Templates are not defined", "Table cannot be found"). Each timing group gets `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` tables of 2 x 2 values over slews 0 to `default_max_transition` and loads 0 to the pin's `max_capacitance`. The values are intrinsic + resistance x load + slope x slew, which a bilinear table holds exactly. The linear form gives no output slew, so each transition table repeats its delay. The mapping library is made from that copy, and everything else reads the linear library itself. Yosys then runs `read_liberty -lib` on the written library, `synth`, `abc -liberty` on the mapping library, a `techmap` that turns the extra cell back into its OAI21 cell, `opt_clean`, `check -assert` and `stat -liberty` on the written library. These files are left in the output folder:

| File | Contents |
| --- | --- |
| `small_mapped.v` | mapped netlist from `write_verilog -noattr -noexpr` |
| `yosys.log` | full Yosys log, including the ABC output and the cell statistics |
| `<library>_abc.lib` | mapping library, the written library plus the tied NAND2 cell and without FAx1, because ABC maps onto single-output cells only and warns about every other |
| `<library>_tables.lib` | for a linear library only, its table copy for ABC |
| `tied_nand_map.v` | techmap module that replaces the tied NAND2 cell |

`tied_nand.py` and `linear_tables.py` are run with `$PYTHON`, or with `python3` when that is unset, and need only the standard library.

Yosys is run with `TMPDIR=/tmp`, because ABC hangs when its temporary folder has a long path and TERM is unset or dumb.

The script turns off the on-disk SCL cache of `abc -liberty` with `libcache -scl -disable`, so ABC reads the Liberty file itself on every run. Yosys 0.69 keeps that cache in `yosys-liberty-scl-cache-<uid>` under the temporary folder, names each entry after the library path, and reuses an entry while the library's mtime in whole seconds is not newer than the entry. With the cache on, a library rewritten at the same path within one second would be mapped onto the cells of the old one.

## Checking every library

`tests/test_synth.py` maps the design onto every library under `build/lib/*/`, NLDM and linear, that holds the INVx1 and OAI21xp5 the build characterises, requires each NLDM library's linear twin among them, and fails unless:

- Yosys exits with status 0 within 20 s,
- the netlist instantiates at least one cell, and only cells that the written library defines,
- no internal `$` cell is left unmapped,
- the log has no warning that names the written or the mapping library file, one of their cells, Liberty, ABC or mapping.

The ABC warning "The network is combinational" is printed but not counted, because `scorr` gives it for any design without registers. Every other warning counts, including "Detected N multi-output cells", which ABC gives when a library holds a cell such as `FAx1`.

A second test maps each library again and checks the tied NAND2 cells. No instance of the extra cell may be left, and every instance named `tied_nand_N` must be the OAI21 cell with A1 and A2 on the same net. Their number must equal the count of tied cells that ABC reports.

A third test writes a made-up library with a NAND2 cell and maps the design onto it. It then writes a library with a NOR2 cell in its place, at the same path and with the same mtime, and requires the second netlist to use the NOR2 cell and pass the checks above. This test needs no built library.

The tests on the built libraries fail when no library has been built. Run `make` first.

## Proving the mapped netlist

You prove that a mapped netlist has the function of `small.v` with `prove.sh`, giving the netlist, the folder of cell modules written by the kit and an output folder:

```sh
synth/prove.sh build/synth/tt/zupathcheck_asap7_R_tt/small_mapped.v build/verilog build/synth/tt/zupathcheck_asap7_R_tt
```

Every cell instance takes its function from the continuous `assign` in `<cell>.v` in the cell module folder, and only the cells that the netlist uses are read. Yosys reads `small.v` as the gold module and the netlist as the gate module, and `hierarchy -check -libdir` reads the cell modules. Both modules are then flattened and checked with `check -assert`. `miter -equiv -flatten -make_assert` builds a miter from them and `sat -verify -prove-asserts` proves it for every input value. The design is combinational, so this proof is complete. The full Yosys log is written to `prove.log` in the output folder, and the script exits with status 0 only when the log reports "SAT proof finished - no model found: SUCCESS!".

The cell modules are read without `-specify`, so their `specify` blocks are skipped. With `-specify` Yosys turns the timing paths into `$specify2` cells, for which `sat` has no model. Yosys is run with `-e '.'`, which makes every warning an error, because an implicitly declared wire or a skipped construct in a cell module could change its function unnoticed. Note that `hierarchy -libdir` keeps quotes as part of the folder name, so the folder is given unquoted and its path must not contain blanks or quotes.

The proof fails, with a non-zero status and one of these messages, when:

| Cause | Message from `prove.sh` |
| --- | --- |
| a used cell has no module in the folder | `no Verilog module for cell <cell> in <folder>` |
| a cell function differs from the source | `<netlist> differs from <source>`, with the counterexample in `prove.log` |
| the netlist defines a module besides `small_logic` | `<netlist> must define module small_logic and no other module` |
| the netlist holds internal Yosys cells such as `$_AND_` | `<netlist> holds unmapped internal cells` |
| a cell module stays a blackbox after flattening | `a cell module was not flattened, it may be a blackbox` |
| the solver has no answer within 30 s | `the proof was not decided within 30 s` |
| Yosys stops on a syntax error, a warning or a failed check | `yosys failed with status <N>`, after the Yosys error line |

`tests/test_synth.py` maps the design onto every built NLDM library and proves each netlist against `build/verilog`. Each proof must succeed within 60 s, and the cell modules read must be the cells that the netlist uses. Four more tests work on temporary copies and must see the proof fail with its message:

- the OAI21 module with the first `&` of its `assign` changed to `|`,
- the module of a used cell removed,
- the netlist with the closing bracket of its first instance removed,
- the netlist with a copy of a cell module appended.

These tests also fail when no library has been built.

## Cells that ABC needs

ABC covers the design with single-output cells and must find a match for every two-input node. The library must therefore contain an inverter, a buffer and at least one two-input AND, NAND, OR or NOR cell (for example `NAND2xp33`). Complex cells such as `OAI21xp5` and `AOI22xp5` are used once the two-input cell is present. Without a two-input cell ABC stops with an assertion in `Nf_ManCutMatch`, and a library without an inverter or a buffer makes ABC crash.

## Tied NAND2 cell

The written libraries hold `INVx1`, `BUFx8` and `OAI21xp5` and no two-input cell yet. ABC is therefore given a mapping library that adds one cell, an OAI21 with A1 and A2 tied together. With A on both tied pins, the OAI21 function `(!B) + (!A1 * !A2)` becomes the NAND2 function `!(A * B)`.

`tied_nand.py` finds the first OAI21 cell of the library (a name starting with `OAI21` and ending in `_ASAP7_75t_R`, `_L` or `_SL`), copies its group and edits the copy:

| Item | Taken from the OAI21 cell |
| --- | --- |
| name | cell name with `_TIED` appended, for example `OAI21xp5_ASAP7_75t_R_TIED` |
| area | area of the cell |
| pin A | pin A1, including its capacitance |
| pin B | pin B |
| arc from A | arc from A1, without its `when` condition |
| arc from B | arc from B with `when : "A1 * A2"`, without the condition |

The arc from B is the one with A1 and A2 high, because that is the only side state that a tied input can reach. The footprint is dropped and `_abc` is appended to the library name. Note that the tied input really loads its net with the capacitance of A1 and A2 together, so ABC sees about half the load on A. This affects only the choice of cells made by ABC, because `stat` and any later timing use the written library.

After ABC, each tied cell is renamed `tied_nand_N` and replaced by the real OAI21 cell with A1 and A2 both on the net of A. The tied cell never reaches the final netlist, which is checked against the written library alone. When the written library has no OAI21 cell, neither file is written, ABC is given the written library unchanged and fails as described above.
