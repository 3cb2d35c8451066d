# rastel primitives

rastel draws analog primitives for SKY130 from their parameters. Each primitive writes three views from one set of parameters: a Magic Tcl script that paints the layout and saves it as `.mag` and `.gds`, an xschem symbol, and an xschem schematic. The SPICE netlist that sign-off compares with the layout is written by xschem from the schematic, never from the layout. Every transistor primitive is drawn inside its own tap ring, which also ties the body of its devices.

## Drawing model

All geometry is held in integer nanometres on the 5 nm grid. Primitive parameters are given in micrometres and rounded to the grid. A rectangle that is empty or off the grid is refused when it is created. The layout is written as Magic `box` and `paint` commands on the layer types of the kit's Magic technology file. Each port is a label on metal, numbered with `port make` in the order of the schematic's `.subckt` line.

### Finger rows

A finger row is a row of gates on one shared diffusion, described here with its gates pointing up. Every diffusion between or beside the gates is a contact column (licon, local interconnect and viali), and a metal1 strip runs from each column down to the metal2 diffusion tracks below the row. Each gate has a poly contact above the row, and a metal1 stub runs from it up to the metal2 gate tracks. A strip or stub crosses every track of its band and drops a via1 only on the track of its own net, so the strips of a row are all of one length, and so are the stubs.

The fingers are grouped in slots. A slot is a run of fingers of one device whose diffusions alternate between source and drain, starting with the source, so a slot with an even finger count has its source at both ends. Two adjacent slots share their border diffusion where its net is the same. Where the nets differ, an off dummy finger is placed between the slots. Every row also has end dummies, one per end by default. The gates of all dummies are on the body net, which is the net of the ring.

### Stacks and tracks

A stack holds one row with its gates pointing up, or two rows with their gates facing each other. The second row is mirrored about a horizontal axis. The metal2 tracks lie in bands, numbered from the bottom:

| Band | Holds |
|---|---|
| 0 | diffusion tracks of the first row, below it |
| 1 | gate tracks of the first row, above it |
| 2 | gate tracks of the second row, below it |
| 3 | diffusion tracks of the second row, above it |

Every metal2 track of a stack spans the same width, so every track of a stack is of one length. A net with tracks in more than one band is joined by a metal1 jumper beside the rows, with a via1 onto each of its tracks. The body net has no jumper, because the ring joins its tracks.

In a two-row pair the second row swaps A and B, so ABBA in the first row stands over BAAB in the second. The second row's bands list the B nets before the A nets, so that the A and B jumpers are of one length. The A jumpers are placed on the left of the stack and the B jumpers on the right.

### Rings and ports

Every primitive is drawn inside its own tap ring. Unless an inner box is given, the ring's inner box is the extent of every shape of the stack grown by 0.4 um on each side. Each metal2 track of the body net is carried out over both sides of the ring and dropped onto the ring's metal1 with a via1 on each side. The body port is a label on the ring's metal1 on its lower side. Every other port is a label on metal2 at the left end of the first track of its net.

### Schematic

The schematic holds one kit instance per device, with its fingers as `mult` and `nf=1`. Where a device stands in both rows of a pair, its fingers are added. Dummies are listed as devices named `DUMMY1`, `DUMMY2` and so on, one for each distinct set of drain, gate and source nets, with their count as `mult`. The xschem netlist is written from this schematic, and its `.subckt` ports must follow the symbol's pin order.

## Parameter checks

A wrong parameter raises `ParameterError` while the primitive is made or drawn, before any file of that cell is written. The message is one line that names the parameter and its bound. `rastel build` prints it as `rastel: CELL: message` and exits with status 1.

Every argument of a primitive's constructor is checked for its type before the constructor runs, by the kind that `Primitive.kinds` or `primitives.COMMON_KINDS` gives it. A primitive class whose constructor has a parameter of no kind is refused with a `TypeError` when the class is defined, so a new primitive cannot skip the checks.

| Kind | Parameters | Accepted | Refused |
|---|---|---|---|
| length | `w`, `l` | an integer or a decimal number of um | text, a boolean, a list, an infinite value |
| count | `fingers`, `rows`, `dummies` | an integer | a fraction, a number with a decimal point (8.0), a boolean, text |
| text | `device_type`, `pattern`, `kind` | a string | a number, a list |
| cell name | `name` | letters, digits and underscores, not starting with a digit | anything else |
| nets | `nets` | a table from the primitive's terminal keys to net names | a string, an unknown terminal key, a net that is no name |
| box | `inner` | four lengths in um | fewer or more items, text, an item that is no length |
| any | | | a keyword that the primitive does not take |

A row that would be longer than 1000 um is refused before its fingers are laid out. Its length is counted from the slots' finger counts, the off dummies between slots whose borders differ and the end dummies, so that a mistyped count (ten million fingers, say) fails at once. The code makes these refusals of range as well:

| Parameter | Refused when | Checked in |
|---|---|---|
| cell name | empty, or holding a character other than a letter, digit or underscore, or starting with a digit | `parameters.cell_name` |
| row length | over 1000 um | `FingerRow` |
| device type | not `nfet_01v8_lvt`, `pfet_01v8_lvt` or `nfet_03v3_nvt` | `mos.check_device` |
| W per finger | under 0.42 um | `mos.check_device` |
| device type, at layout | `nfet_03v3_nvt`, whose thick-oxide rules the drawing code does not hold | `FingerRow.draw` |
| L | under 0.35 um for the two LVT devices, or under 0.5 um for `nfet_03v3_nvt` | `mos.check_device` |
| W and L in nm | off the 5 nm grid (reached only when a `FingerRow` is made directly in nanometres) | `mos.check_device` |
| dummies | under 1 per end | `FingerRow` |
| slots | none given, or a slot with under 1 finger | `FingerRow` |
| rows | not 1 or 2 | `DiffPair`, `RowStack` |
| pattern | empty, holding a letter other than A and B, or holding unequal counts of A and B | `diff_pair.pattern_slots` |
| fingers per side | under 1, or not dividing into an even count for each A slot of the pattern over all rows | `diff_pair.pattern_slots` |
| nets `da` and `db` of a `LatchPair` | equal | `LatchPair` |
| ring kind | not `ptap` or `ntap` | `GuardRing`, `GuardedDevice` |
| ring kind of a `GuardedDevice` | `ptap` with a PMOS, or `ntap` with an NMOS | `GuardedDevice` |
| ring width | under 0.29 um | `GuardRing` |
| ring inner box | empty | `GuardRing` |
| ring inner box | not holding every shape of the stack with 0.4 um clearance (the message gives the least box) | `GuardRing.check_encloses` |
| rows of a stack | of different widths, or without a diffusion and a gate track order each | `RowStack` |
| track orders | a diffusion or gate net of a row with no track | `RowStack` |
| jumpers | a jumper whose net lies on fewer than two bands, or a net other than the body on two bands with no jumper | `RowStack.draw` |
| device nets | one device with different nets in two rows | `mos.merge_devices` |
| pins | a pin with no track | `Primitive.layout` |

`rastel build` also refuses a cell whose layout ports differ in name or order from its schematic pins, again before any file is written. The schematic writer runs after Magic. It raises `ValueError` on a name that is empty or holds a space, brace, quote, backslash or `=`, on a device model it does not know, on a W, L or finger count that is not a positive integer, and on a pin or device listed twice.

## GuardRing

`GuardRing` draws a tap ring of one kind around an inner box and ties it on metal1 to its net. A `ptap` ring is p+ tap diffusion in the substrate. An `ntap` ring is n+ tap diffusion in an n-well that reaches 0.18 um beyond the ring's outer edge, so the well also holds the inner box. The tap runs on all four sides, with contacts and viali along each side that stop 0.1 um short of the corners, and local interconnect and metal1 run all round.

The `dnw` kind (a deep n-well around an isolated p-well) is not built yet. `GuardRing` refuses it as an unknown kind, and the cell `guard_ring_dnw` does not exist.

`GuardRing` is drawn by `Primitive.layout` and is not a cell by itself. Its lengths are in nanometres.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `kind` | `ptap` or `ntap` | | required | refused otherwise |
| `inner` | inner box (x0, y0, x1, y1) | nm | required | must not be empty, and must hold the stack with 0.4 um clearance |
| `net` | net of the ring | | required | |
| `width` | width of each side | nm | 290 | at least 290 |

| Port | Direction | Meaning |
|---|---|---|
| ring net (`VSS` or `VDD`) | inout | the body port of the primitive that holds the ring, labelled on the ring's metal1 with use `ground` for `VSS` and `power` otherwise |

## GuardedDevice

`GuardedDevice` draws one transistor of a few fingers in one row, with dummies at both ends, inside a ring that ties its body. It is the primitive of the cells `guard_ring_ptap` and `guard_ring_ntap`, which hold a single device so that LVS sees its body tied through the ring. The device is named `M` in the schematic.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `name` | cell name | | required | letters, digits and underscores |
| `kind` | ring kind, `ptap` (body `VSS`) or `ntap` (body `VDD`) | | required | `ptap` for an NMOS, `ntap` for a PMOS |
| `device_type` | kit device | | `nfet_01v8_lvt` | one of the three device types |
| `w` | W per finger | um | 1.0 | at least 0.42 |
| `l` | L | um | 0.35 | at least the device's least L |
| `fingers` | fingers of the device | | 2 | at least 1 |
| `dummies` | dummies per end | | 1 | at least 1 |
| `nets` | names for the nets `d`, `g` and `s` | | `D`, `G`, `S` | |
| `inner` | ring inner box (x0, y0, x1, y1) | um | fitted | must hold the stack with 0.4 um clearance |

| Order | Port | Direction | Meaning |
|---|---|---|---|
| 1 | `D` | inout | drain |
| 2 | `G` | in | gate |
| 3 | `S` | inout | source |
| 4 | `VSS` or `VDD` | inout | body and ring, also the gate of the dummies |

## DiffPair

`DiffPair` draws two matched devices, A and B, interdigitated on one shared source. With two rows the second row is mirrored with A and B swapped, and metal1 jumpers join the source, the gates and the drains of the two rows. Each slot holds an even number of fingers, so every slot has the source at both ends and the only dummies are the end dummies. A PMOS pair is placed in an `ntap` ring with body `VDD`, and an NMOS pair in a `ptap` ring with body `VSS`.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `name` | cell name | | required | letters, digits and underscores |
| `device_type` | kit device | | `nfet_01v8_lvt` | one of the three device types |
| `w` | W per finger | um | 0.75 | at least 0.42 |
| `l` | L | um | 0.35 | at least the device's least L |
| `fingers` | fingers per side, over all rows | | 8 | an even count for each A slot of the pattern in every row |
| `rows` | rows | | 2 | 1 or 2 |
| `pattern` | slot order of the first row | | `ABBA` | only A and B, as many A as B |
| `dummies` | dummies per end of each row | | 1 | at least 1 |
| `nets` | names for the nets `ga`, `gb`, `da`, `db` and `s` | | `GA`, `GB`, `DA`, `DB`, `S` | |
| `inner` | ring inner box (x0, y0, x1, y1) | um | fitted | must hold the stack with 0.4 um clearance |

| Order | Port | Direction | Meaning |
|---|---|---|---|
| 1 | `GA` | in | gate of A |
| 2 | `GB` | in | gate of B |
| 3 | `DA` | inout | drain of A |
| 4 | `DB` | inout | drain of B |
| 5 | `S` | inout | shared source |
| 6 | `VSS` or `VDD` | inout | body and ring, also the gate of the dummies |

## LatchPair

`LatchPair` draws a cross-coupled pair in one row. The gate of A is on the drain of B and the gate of B on the drain of A, and a metal1 jumper on each side joins a drain's diffusion track to its gate track inside the cell. Each side has its own source, because the NMOS pair of a StrongARM stands on the two drains of the input pair. Where the sources of adjacent A and B slots differ, an off dummy with its gate on the body net separates them, so the pattern `AB` holds one such dummy. When `sa` and `sb` are given the same name, the sides share one source track, no dummy separates them, and the port `SB` is left out.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `name` | cell name | | required | letters, digits and underscores |
| `device_type` | kit device | | `nfet_01v8_lvt` | one of the three device types |
| `w` | W per finger | um | 1.0 | at least 0.42 |
| `l` | L | um | 0.35 | at least the device's least L |
| `fingers` | fingers per side | | 2 | an even count for each A slot of the pattern |
| `pattern` | slot order of the row | | `AB` | only A and B, as many A as B |
| `dummies` | dummies per end | | 1 | at least 1 |
| `nets` | names for the nets `da`, `db`, `sa` and `sb` | | `DA`, `DB`, `SA`, `SB` | `da` and `db` must differ |
| `inner` | ring inner box (x0, y0, x1, y1) | um | fitted | must hold the stack with 0.4 um clearance |

| Order | Port | Direction | Meaning |
|---|---|---|---|
| 1 | `DA` | inout | drain of A and gate of B |
| 2 | `DB` | inout | drain of B and gate of A |
| 3 | `SA` | inout | source of A |
| 4 | `SB` | inout | source of B (left out when it is the same net as `SA`) |
| 5 | `VSS` or `VDD` | inout | body and ring, also the gate of the dummies |

## Finger row classes

The primitives above are built from three classes in `mos.py`. They work in nanometres and have no ports of their own. The nets of their slots and the body net become the metal2 tracks that carry the primitive's ports.

`Slot` is one run of fingers of one device.

| Field | Meaning | Unit | Bound |
|---|---|---|---|
| `device` | device name in the schematic | | |
| `fingers` | fingers in the run | | at least 1 |
| `gate` | gate net | | |
| `source` | net of the first diffusion and of every second one after it | | |
| `drain` | net of the diffusions between | | |

`FingerRow` places its slots in order on one diffusion, with end dummies.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `device_type` | kit device | | required | one of the three device types |
| `w` | W per finger | nm | required | at least 420, on the 5 nm grid |
| `l` | L | nm | required | at least the device's least L, on the 5 nm grid |
| `slots` | slots in row order | | required | at least one |
| `dummy_gate` | gate net of every dummy | | required | |
| `dummies` | dummies per end | | 1 | at least 1 |

`RowStack` draws one or two rows with their tracks and jumpers.

| Parameter | Meaning | Default | Bound |
|---|---|---|---|
| `rows` | one row, or two rows of one width | required | 1 or 2 rows |
| `sd_orders` | diffusion track order of each row, nearest the row first | required | one per row, naming every diffusion net of its row |
| `gate_orders` | gate track order of each row, nearest the row first | required | one per row, naming every gate net of its row |
| `tied` | the net that the ring joins across bands | required | |
| `jumpers_left` | nets joined by jumpers on the left, nearest the row first | none | each net on at least two bands |
| `jumpers_right` | nets joined by jumpers on the right, nearest the row first | none | each net on at least two bands |

## Signed-off cells

The cells in `src/rastel/catalogue.py` are listed below. Every cell has one dummy at each end of each row.

| Cell | Primitive | Device | W per finger | L | Fingers | Rows | Pattern | Ring | Ports in order |
|---|---|---|---|---|---|---|---|---|---|
| `guard_ring_ptap` | `GuardedDevice` | nfet_01v8_lvt | 1.0 um | 0.35 um | 2 | 1 | one device | ptap | `D G S VSS` |
| `guard_ring_ntap` | `GuardedDevice` | pfet_01v8_lvt | 1.0 um | 0.35 um | 2 | 1 | one device | ntap | `D G S VDD` |
| `diff_pair_n` | `DiffPair` | nfet_01v8_lvt | 0.75 um | 0.35 um | 8 per side | 2 | ABBA over BAAB | ptap | `GA GB DA DB S VSS` |
| `latch_pair_n` | `LatchPair` | nfet_01v8_lvt | 1.0 um | 0.35 um | 2 per side | 1 | AB | ptap | `DA DB SA SB VSS` |
| `latch_pair_p` | `LatchPair` | pfet_01v8_lvt | 1.0 um | 0.35 um | 2 per side | 1 | AB | ntap | `DA DB SA SB VDD` |

The gates of each row follow in this order, where d is a dummy:

| Cell | First row | Second row |
|---|---|---|
| `guard_ring_ptap`, `guard_ring_ntap` | d M M d | |
| `diff_pair_n` | d A A B B B B A A d | d B B A A A A B B d |
| `latch_pair_n`, `latch_pair_p` | d A A d B B d | |

CI runs `signoff run signoff/gated_comparator.toml`, which checks that the five catalogued cells pass DRC, LVS and extraction. The same configuration compares the committed views in `xschem/` with those in `build/xschem/`.

## Building

The build needs `PDK_ROOT` to name the folder that holds `sky130A`, with `magic` and `xschem` on the path.

| Command | Action |
|---|---|
| `rastel list` | prints every catalogued cell with its primitive |
| `rastel build [CELL ...] [-j N]` | writes every view of the named cells, or of every cell when none is named, building N cells at once (1 by default) |
| `rastel build -o DIR` | writes the views under DIR instead of `build` |
| `rastel build --cells FILE` | writes every view of the cells that a cells file lists (see below) |
| `make build` | a phony target that runs `rastel build` on every cell, with one job per processor |

A build without cell names first empties `build/tcl`, `build/mag`, `build/gds`, `build/xschem` and `build/netlist`, so that no stale view survives. A build holds its folder through the lock file `.rastel-build.lock` in it, and a second build into the same folder waits until the first has finished. Two builds that wrote one folder at once could each delete or rewrite a netlist that the other had just written and was about to read (seen as `xschem wrote no netlist` and as a netlist with no `.subckt` line). The command exits with status 1 when any cell has a problem. These files are written for each cell:

| File | Contents |
|---|---|
| `build/tcl/CELL.tcl` | the Magic script that paints the layout and writes the `.mag` and `.gds` |
| `build/tcl/CELL.magic.log` | Magic's output from running the script |
| `build/mag/CELL.mag` | the Magic layout |
| `build/gds/CELL.gds` | the GDS layout |
| `build/xschem/CELL.sym` | the xschem symbol |
| `build/xschem/CELL.sch` | the xschem schematic |
| `build/netlist/CELL.spice` | the netlist that xschem writes from the schematic, with the cell as a `.subckt` |

## Drawing your own sizes

The catalogue holds the signed-off cells. Other sizes are drawn without editing it, from Python or from a cells file.

From Python, a primitive object is made with its parameters and handed to `rastel.build`, which writes every view under the given folder and returns their paths by view (`tcl`, `mag`, `gds`, `symbol`, `schematic`, `netlist`):

```python
import rastel

pair = rastel.DiffPair("pair_w1", "nfet_01v8_lvt", w=1.0, l=0.5, fingers=8, rows=2, pattern="ABBA")
views = rastel.build(pair, "build")
```

A wrong parameter raises `ParameterError` before any file is written, and a tool that fails raises `rastel.BuildError`, whose `problems` lists each line.

A cells file is a TOML file of `[[cell]]` tables. Each table gives the cell's `name`, its `primitive` and any of that primitive's parameters by their constructor names. The primitive kinds are these:

| `primitive` | Class | Parameters |
|---|---|---|
| `guard_ring` | `GuardedDevice` | `name`, `kind`, `device_type`, `w`, `l`, `fingers`, `dummies`, `nets`, `inner` |
| `diff_pair` | `DiffPair` | `name`, `device_type`, `w`, `l`, `fingers`, `rows`, `pattern`, `dummies`, `nets`, `inner` |
| `latch_pair` | `LatchPair` | `name`, `device_type`, `w`, `l`, `fingers`, `pattern`, `dummies`, `nets`, `inner` |

`rastel build --cells FILE [-o DIR] [-j N]` builds every cell of the file. Every cell is made and drawn in memory first, so a file with one wrong cell writes nothing. The command exits with status 1 and one line when the file is missing or is not TOML, holds a key other than `cell` at its top, lists no cell, gives a cell no name or no primitive, names an unknown primitive or an unknown parameter, lists a name twice, or gives a parameter of the wrong type or range. `examples/cells.toml` is such a file, and `tests/test_library_use.py` builds it.

## The thick-oxide device

`mos.check_device` accepts `nfet_03v3_nvt` as a device type, with a least L of 0.5 um and a least W of 0.42 um, so that its schematic can be written. Its layout is refused, because the drawing code holds only the 1.8 V rule values. `FingerRow.draw` raises a one-line `ParameterError` that names the device, before any file of the cell is written. No signed-off cell holds this device.
