# rastel primitives

rastel draws analog primitives for SKY130 from their parameters. Each primitive writes three views from one set of parameters: a Magic Tcl script that paints the layout and saves it as `.mag` and `.gds`, an xschem symbol, and an xschem schematic. The SPICE netlist that sign-off compares with the layout is written by xschem from the schematic, never from the layout. Every transistor primitive is drawn inside its own tap ring, which also ties the body of its devices. A `RowGroup` stacks the rows of several primitives of one polarity inside one shared ring instead.

## Drawing model

All geometry is held in integer nanometres on the 5 nm grid. Primitive parameters are given in micrometres, and a length off the grid is refused. A rectangle that is empty or off the grid is refused when it is created. The layout is written as Magic `box` and `paint` commands on the layer types of the kit's Magic technology file. Each port is a label on metal, numbered with `port make` in the order of the schematic's `.subckt` line.

### Finger rows

A finger row is a row of gates on one shared diffusion, described here with its gates pointing up. Every diffusion between or beside the gates is a contact column of licon and local interconnect, with one viali at its lower end, and a metal1 strip runs from that viali down to the metal2 diffusion tracks below the row. Metal1 is kept off the rest of the column because strips side by side along the diffusion couple to each other. Each gate has a poly contact above the row, and a metal1 stub runs from it up to the metal2 gate tracks. A strip or stub ends at the track of its own net, where it drops a via1, so it crosses only the tracks nearer the row. The strips and stubs of a stack's `common_reach` nets all run on to the farthest track of any of those nets in their band, so that partners cross the same tracks.

The fingers are grouped in slots. A slot is a run of fingers of one device whose diffusions alternate between source and drain, starting with the source, so a slot with an even finger count has its source at both ends. Two adjacent slots share their border diffusion where its net is the same. Where the nets differ, an off dummy finger is placed between the slots. Every row also has end dummies, one per end by default. The gates of all dummies are on the body net, which is the net of the ring. The outer diffusion columns of the end dummies are on the body net too: li joins each of them to the gate pads of the end dummies, and they have no strip or track. No dummy therefore has both terminals on a signal net, which Magic's extraction would give the whole diffusion of that net a second time.

### Stacks and tracks

A stack holds one row with its gates pointing up, or two rows that face each other with their gates or, when `facing` is `diffusion`, with their diffusions. The metal2 tracks lie in bands, numbered from the bottom:

| Band | Rows facing with their gates | Rows facing with their diffusions |
|---|---|---|
| 0 | diffusion tracks of the first row, below it | gate tracks of the first row, below it |
| 1 | gate tracks of the first row, above it | diffusion tracks of the first row, above it |
| 2 | gate tracks of the second row, below it | diffusion tracks of the second row, below it |
| 3 | diffusion tracks of the second row, above it | gate tracks of the second row, above it |

A single row takes bands 0 and 1 of the first column. With the gates facing, the second row is mirrored about a horizontal axis. With the diffusions facing, the first row is turned over so that its gates point down, and the second row points its gates up. Each row's diffusion order then runs from that row towards the other, and where both orders end on the same net, the two bands share that last line, which the strips of both rows reach.

A metal2 track runs from its first via to its last, and on to the edge of the stack on each side where its net leaves the stack. A net leaves on both sides unless the stack's `exits` names one side for it, and the body net always leaves on both. Two nets can share one line of a band when each leaves on its own side and their tracks stay the metal2 spacing apart. An empty pitch can be left between two lines. A net with tracks on more than one line in more than one band is joined by a metal1 jumper beside the rows, with a via1 onto each of its tracks. The jumpers of the stack's `full_height` nets all run over the tracks of every one of those nets, so that partners' jumpers are of one length. The body net has no jumper, because the ring joins its tracks.

The two-row `DiffPair` faces its rows with their diffusions. Its second row swaps A and B, so ABBA in the lower row faces BAAB in the upper row. Five diffusion lines lie between the rows. Each row's two drain tracks lie nearest it, A's drain nearest the lower row and B's drain nearest the upper row, and the source takes the middle line, which the source strips of both rows reach without a jumper. From the bottom the lines carry `DA`, `DB`, `S`, `DA` and `DB`, so every drain strip crosses at most one track, that of its partner's drain. The gate bands lie outside the rows, `GA` nearest the lower row and `GB` nearest the upper row, each with the body track outermost, where it stands between the gate tracks and any row placed above or below the pair. The stack turned half a turn is therefore its own image with the partners swapped. The A nets leave the stack on the left, where their jumpers lie, and the B nets on the right.

### Rings and ports

Every primitive is drawn inside its own tap ring. Unless an inner box is given, the ring's inner box is the extent of every shape of the stack grown by 0.4 um on each side. Each metal2 track of the body net is carried out over both sides of the ring and dropped onto the ring's metal1 with a via1 on each side. The body port is a label on the ring's metal1 on its lower side. Every other port is a label on metal2 at the end of the first track of its net where the track leaves the stack, the left end when it leaves on both sides.

### Schematic

The schematic holds one kit instance per device, with its fingers as `mult` and `nf=1`, and with the drain and source junction areas and perimeters of the drawn row (`ad`, `as`, `pd`, `ps` per finger): each diffusion column between two gates is split evenly between them, and an end column belongs to its one gate. The cells' own netlists are written in the LVS format, which leaves the junctions out. A block's netlist is written in the simulation format, which keeps them and passes `mult`, by which the kit divides each device's mismatch. Where a device stands in both rows of a pair, its fingers are added. Dummies are listed as devices named `DUMMY1`, `DUMMY2` and so on, one for each distinct set of drain, gate and source nets, with their count as `mult`. The xschem netlist is written from this schematic, and its `.subckt` ports must follow the symbol's pin order.

## Parameter checks

A wrong parameter raises `ParameterError` while the primitive is made or drawn, before any file of that cell is written. The message is one line that names the parameter and its bound. `rastel build` prints it as `rastel: CELL: message` and exits with status 1.

Every argument of a primitive's constructor is checked for its type before the constructor runs, by the kind that `Primitive.kinds` or `primitives.COMMON_KINDS` gives it. A primitive class whose constructor has a parameter of no kind is refused with a `TypeError` when the class is defined, so a new primitive cannot skip the checks.

| Kind | Parameters | Accepted | Refused |
|---|---|---|---|
| length | `w`, `l` | an integer or a decimal number of um | text, a boolean, a list, an infinite value |
| count | `fingers`, `rows`, `dummies` | an integer | a fraction, a number with a decimal point (8.0), a boolean, text |
| text | `device_type`, `pattern`, `kind`, `ring` | a string (`ring`, and a mirror's `pattern`, may also be left out) | a number, a list |
| cell name | `name` | letters, digits and underscores, not starting with a digit | anything else |
| nets | `nets` | a table from the primitive's terminal keys to net names | a string, an unknown terminal key, a net that is no name |
| box | `inner`, `well` | four lengths in um | fewer or more items, text, an item that is no length |
| devices | `devices` | a list of tables of `name`, `fingers`, `d`, `g` and `s` | a string, a table, an empty list, a table lacking a key or holding another, a count or name of the wrong type |
| ratios | `ratios` | a list of whole counts, or text of whole counts joined by colons (`1:2`) | fewer than two counts, a fraction, text of another form |
| any | | | a keyword that the primitive does not take |

The kinds of `RowGroup`'s own parameters are given in its section.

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
| ring kind | not `ptap`, `ntap` or `dnw` | `Primitive.take_ring`, `GuardRing` |
| ring kind | `ptap` or `dnw` with a PMOS, or `ntap` with an NMOS | `Primitive.take_ring` |
| deep n-well box | given with a ring other than `dnw` | `DeviceArray`, `GuardRing` |
| deep n-well box | not holding the p-tap ring, 0.13 um and the n-well's 1.03 um inside its edge (the message gives the least box), or under 3 um wide | `GuardRing` |
| dnw gap | under 0.13 um | `GuardRing` |
| devices of a `DeviceArray` | not a list of tables, a table lacking `name`, `fingers`, `d`, `g` or `s` or holding another key, a name listed twice or starting with `DUMMY`, drain and source on one net, a net on `VDNW` | `parameters.device_list`, `DeviceArray` |
| ratios of a `CurrentMirror` | not two or more whole counts of at least 1, more than eight outputs, or a common factor | `parameters.ratios`, `CurrentMirror` |
| fingers per unit of a `CurrentMirror` | not even, or not a multiple of 4 when two or more ratios are odd (the ratio does not fit the fingers) | `current_mirror.default_pattern` |
| pattern of a `CurrentMirror` | a letter that is no device's, a device with no slot, slot counts out of ratio, an odd finger count per slot, or an output's centroid off the reference's | `current_mirror.check_pattern` |
| nets of a `CurrentMirror` | an output key beyond the ratio's outputs, two equal nets, or a ring net | `CurrentMirror` |
| ring width | under 0.29 um | `GuardRing` |
| ring inner box | empty | `GuardRing` |
| ring inner box | not holding every shape of the stack with 0.4 um clearance (the message gives the least box) | `GuardRing.check_encloses` |
| rows of a stack | of different widths, or without a diffusion and a gate track order each | `RowStack` |
| track orders | a diffusion or gate net of a row with no track | `RowStack` |
| exits | a side other than `left`, `right` or `both` | `RowStack` |
| facing | not `gates` or `diffusion`, or `diffusion` in a stack of one row | `RowStack` |
| tracks | a track that leaves on one side only and has no via, or two tracks on one line closer than the metal2 spacing | `RowStack.draw` |
| jumpers | a jumper whose net lies on fewer than two bands, or a net other than the body with tracks on two bands and on more than one line but no jumper | `RowStack.draw` |
| device nets | one device with different nets in two rows | `mos.merge_devices` |
| pins | a pin with no track | `Primitive.layout` |

`rastel build` also refuses a cell whose layout ports differ in name or order from its schematic pins, again before any file is written. The schematic writer runs after Magic. It raises `ValueError` on a name that is empty or holds a space, brace, quote, backslash or `=`, on a device model it does not know, on a W, L or finger count that is not a positive integer, and on a pin or device listed twice.

## GuardRing

`GuardRing` draws a tap ring of one kind around an inner box and ties it on metal1 to its net. A `ptap` ring is p+ tap diffusion in the substrate. An `ntap` ring is n+ tap diffusion in an n-well that reaches 0.18 um beyond the ring's outer edge, so the well also holds the inner box. The tap runs on all four sides, with contacts and viali along each side that stop 0.1 um short of the corners, and local interconnect and metal1 run all round.

A `dnw` ring isolates an NMOS from the substrate, in the manner of the vertical p-well/deep-n-well SPAD with its guard ring in A Multi-Parametric Microwave-Optical Biomolecular Sensor (section 3.2). From the inside out it holds these parts:

| Part | Drawn as | Net |
|---|---|---|
| inner ring | p+ tap ring on the p-well that the deep n-well isolates, tying the devices' body | `VPW` |
| gap | 0.5 um (`tech.DNW_GAP`) with no diffusion or well drawn, at least the 0.13 um from p+ tap to n-well | |
| n-well ring | n-well from 1.03 um inside the deep n-well's edge to 0.4 um outside it (nwell.5a) | `VDNW` |
| n-tap ring | n+ tap ring of 0.29 um centred in the n-well ring | `VDNW` |
| deep n-well | one box under all of it, at least 3 um wide (dnwell.2) | `VDNW` |

Magic's extraction gives the devices inside a `dnw` ring the body `VPW`, apart from `VDNW` and from the substrate outside, which the cell does not tap (seen in `signoff extract signoff/gated_comparator.toml guard_ring_dnw`, where the substrate appears only as the node `untied_substrate` of wiring capacitances). No device is drawn on `VDNW`, so its port is the ring's alone.

`GuardRing` is drawn by `Primitive.layout` and is not a cell by itself. Its lengths are in nanometres.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `kind` | `ptap`, `ntap` or `dnw` | | required | refused otherwise |
| `inner` | inner box (x0, y0, x1, y1) | nm | required | must not be empty, and must hold the stack with 0.4 um clearance |
| `net` | net of the ring that ties the body | | required | |
| `width` | width of each side | nm | 290 | at least 290 |
| `well_net` | net of the deep n-well, `dnw` only | | required for `dnw` | must differ from `net` |
| `gap` | gap between the p-tap ring and the n-well ring, `dnw` only | nm | 500 | at least 130 |
| `well` | deep n-well box, `dnw` only | nm | fitted with `gap` | must hold the p-tap ring, 0.13 um and the 1.03 um of n-well inside its edge (the message gives the least box), and be 3 um wide |

| Port | Direction | Meaning |
|---|---|---|
| ring net (`VSS`, `VDD` or `VPW`) | inout | the body port of the primitive that holds the ring, labelled on the ring's metal1 with use `power` for `VDD` and `ground` otherwise |
| `VDNW` | inout | the deep n-well, labelled on the n-tap ring's metal1 with use `power`, `dnw` only |

Every primitive takes its ring from its device type: `ntap` with body `VDD` for a PMOS, and `ptap` with body `VSS` for an NMOS. `DeviceArray` and `CurrentMirror` take a `ring` parameter that may also name `dnw` for an NMOS, and `GuardedDevice` takes its `kind`. A ring that cannot tie the body of the device type is refused.

## GuardedDevice

`GuardedDevice` draws one transistor of a few fingers in one row, with dummies at both ends, inside a ring that ties its body. It is the primitive of the cells `guard_ring_ptap` and `guard_ring_ntap`, which hold a single device so that LVS sees its body tied through the ring. The device is named `M` in the schematic.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `name` | cell name | | required | letters, digits and underscores |
| `kind` | ring kind, `ptap` (body `VSS`), `ntap` (body `VDD`) or `dnw` (body `VPW`, well `VDNW`) | | required | `ptap` or `dnw` for an NMOS, `ntap` for a PMOS |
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
| 4 | `VSS`, `VDD` or `VPW` | inout | body and ring, also the gate of the dummies |
| 5 | `VDNW` | inout | deep n-well, with a `dnw` ring only |

## DiffPair

`DiffPair` draws two matched devices, A and B, interdigitated on one shared source. With two rows the rows face each other with their diffusions and the second row swaps A and B. Metal1 jumpers join the gates and the drains of the two rows, and the source lies on one line between the rows that both reach (Stacks and tracks above). Each slot holds an even number of fingers, so every slot has the source at both ends and the only dummies are the end dummies. A PMOS pair is placed in an `ntap` ring with body `VDD`, and an NMOS pair in a `ptap` ring with body `VSS`.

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

When the sources differ and the pattern holds all of one side's slots left of the other's (such as `AB`), each side's drain and source tracks leave the stack on that side's own edge. The partners then share a line below the row, the sources nearest it and the drains two pitches beyond. The gate tracks of both drains cross the row, so they lie on two lines three pitches apart, with a body track two pitches beyond each. The right side's drain takes the farther line. Both drains' stubs and jumpers reach the farther line, so that each crosses the other's track alike. Any other pattern keeps every track across the whole stack, in bands that read the same from either end with A and B swapped, and every strip, stub and jumper runs over all the pairs' tracks.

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

## DeviceArray

`DeviceArray` draws several devices of one type in one finger row, in the order they are listed, each with its own finger count and nets, and dummies at both ends. Neighbouring devices share their border diffusion where its net is the same, and an off dummy on the body net separates them where it is not. A device with an odd finger count ends on its drain, so the next device starts after an off dummy unless its source is on that net. A device with `flip` true starts on its drain instead, so that two one-finger devices can share a source (`reset_switches` flips its Q and OUTP switches, so that its row ends on VDD, RQ and RN share their VDD source, and each node meets its partner drain to drain across a one-finger switch from one to the other). Each diffusion net has one metal2 track below the row and each gate net one above it. Where two like devices meet drain to drain across one finger, an off dummy or a device from one drain to the other, their drains are a matched pair, whose tracks read the same from both ends of the band with the partners swapped, and whose strips all reach the farthest of the pairs' tracks. A net that is both a gate and a diffusion net, such as the drain of a diode-connected device, is joined by a metal1 jumper on the left.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `name` | cell name | | required | letters, digits and underscores |
| `device_type` | kit device | | `nfet_01v8_lvt` | one of the three device types |
| `w` | W per finger | um | 1.0 | at least 0.42 |
| `l` | L | um | 0.35 | at least the device's least L |
| `devices` | list of tables with `name`, `fingers`, `d`, `g` and `s`, and optionally `flip` | | required | at least one; names distinct and not starting with `DUMMY`; drain and source on different nets; no net `VDNW`; `flip` true or false |
| `dummies` | dummies per end | | 1 | at least 1 |
| `ring` | ring kind | | by polarity | `ptap` or `dnw` for an NMOS, `ntap` for a PMOS |
| `inner` | ring inner box (x0, y0, x1, y1) | um | fitted | must hold the stack with 0.4 um clearance |
| `well` | deep n-well box of a `dnw` ring | um | fitted | only with `dnw`; see `GuardRing` |

The ports are every net of the devices in the order they first appear (drain, gate and source of each device in turn), then the body and, with a `dnw` ring, `VDNW`. A net that is only ever a gate is an input, and every other net is `inout`. A device's source or drain may be the body net, which is then tied to the ring.

## CurrentMirror

`CurrentMirror` draws a diode-connected reference and one or more outputs in one row, on one source. Each unit of the ratio is `fingers` fingers. The devices are cut into slots of one even finger count, each with its source at both ends, so the whole row shares one source diffusion and holds no dummy inside it. The default slot order is a palindrome, so that every output's centroid lies on the reference's. A unit is one slot when at most one device has an odd unit count, and that device takes the centre; otherwise every unit is split into two slots, which needs `fingers` to be a multiple of 4. The left half spreads each device's slots as evenly as it can (a smooth weighted round robin).

| Ratios | Fingers per unit | Slot order |
|---|---|---|
| 1:2 | 2 | B A B |
| 1:4 | 2 | B B A B B |
| 1:1 | 4 | A B B A |
| 2:3 | 2 | A B B B A |
| 1:1:2 | 4 | C A B C C B A C |

A given `pattern` is checked instead: its letters must be the devices' (A for the reference, then B, C and so on), its slot counts must stand in the ratio, every slot must hold an even finger count, and every output's centroid must lie on the reference's, compared exactly as fractions of slot positions. The reference's drain is joined to the gates by a metal1 jumper on the left.

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `name` | cell name | | required | letters, digits and underscores |
| `device_type` | kit device | | `nfet_01v8_lvt` | one of the three device types |
| `w` | W per finger | um | 1.0 | at least 0.42 |
| `l` | L | um | 1.0 | at least the device's least L |
| `fingers` | fingers per unit | | 2 | even; a multiple of 4 when two or more ratios are odd |
| `ratios` | reference first, then each output, as a list or as text such as `1:1:2` | | `1:2` | whole counts of at least 1, two to nine of them, with no common factor |
| `pattern` | slot order | | the palindrome above | as described above |
| `dummies` | dummies per end | | 1 | at least 1 |
| `ring` | ring kind | | by polarity | as for `DeviceArray` |
| `nets` | names for the nets `ref`, `s`, `out1`, `out2` and so on | | `REF`, `S`, `OUT1`, ... | all different, none on the ring's nets |
| `inner` | ring inner box (x0, y0, x1, y1) | um | fitted | must hold the stack with 0.4 um clearance |

| Order | Port | Direction | Meaning |
|---|---|---|---|
| 1 | `REF` | inout | drain and gate of the reference, gate of every output |
| 2 ... | `OUT1`, `OUT2`, ... | inout | drain of each output |
| next | `S` | inout | shared source |
| last | `VSS`, `VDD` or `VPW`, then `VDNW` with a `dnw` ring | inout | body and ring, also the gate of the dummies |

The schematic lists the reference as `MREF` and the outputs as `MOUT1`, `MOUT2` and so on.

## RowGroup

`RowGroup` draws the rows of two or more primitives of one polarity inside one shared guard ring. Each member is drawn from its own stack without its ring, so a member's own `inner` box is not used. The members stand one above the other from the bottom up in the order given, each centred on the vertical axis x = 0, and the outlines of two neighbouring members' stacks are 0.3 um apart (`MEMBER_GAP`), which is over the poly, diffusion, li, metal1 and metal2 spacings. A member named in `turned` is mirrored about a horizontal axis, so a one-row member stands with its gates down. The ring is fitted around all the members with the usual 0.4 um clearance unless `inner` is given, and its kind follows the first member's device type unless `ring` names it.

Each member of a catalogued group is a catalogued cell, signed off alone in its own ring under its own name, and the group is signed off as a cell of its own. `tests/test_row_group.py` checks that every such member draws the same shapes, devices and pins in the group as alone.

### Nets

A member's pins are nets of the group under their own names, unless `nets` gives other names for some pins of that member. Pins of one name in several members are one net of the group. The ring's nets (the body and, in a `dnw` ring, `VDNW`) keep their names, and every member's body must be the ring's net.

A net of more than one member, other than the body, is joined by a metal1 column beside the stacks. A column is drawn on each side where every member that holds the net has a track of it that reaches the edge of its stack on that side, and `exits` can limit a net to one side. On that side, each member's track of the net that lies nearest the other members holding it (taken at the mean height of their tracks) is carried on metal2 out to the column and dropped onto it with a via1. The first column on each side stands 0.14 um beyond the outermost edge of the members' stacks, and each further one 0.4 um farther out, in the order in which the nets first appear. The body needs no column, because the ring joins its tracks. A member that has two pins on one signal net is refused, because the group would join only one of its tracks of that net.

`partners` names pairs of nets whose columns are drawn to one length. Each column of a pair then runs over the span of both, so the shorter one carries a dummy length. The comparator's groups pair `P` with `Q` and `OUTN` with `OUTP`, and join `P` and `OUTN` on the left and `Q` and `OUTP` on the right.

### Reach of the ring's taps

A group can be tall enough that a diffusion in its middle lies out of reach of the ring. When the group's layout is drawn, every diffusion is measured from its point farthest from the ring to the nearest side of the box through the centres of the ring's tap contacts, since the latch-up rules measure from the centre of a tap contact. A diffusion farther than 15 um is refused, with a message that gives its position, its distance and the rule (LU.2 for a `ptap` ring, LU.3 for `ntap` and LU.2.1 for `dnw`) and says that the group is too large for one ring. The bound is held exactly, so a diffusion at 15 um is accepted and one at 15.005 um is refused.

### Parameters and ports

| Parameter | Meaning | Unit | Default | Bound |
|---|---|---|---|---|
| `name` | cell name | | required | letters, digits and underscores |
| `members` | primitive objects, from the bottom up | | required | two or more, of one polarity, none of them a `RowGroup`, no name twice, each with its body on the ring's net |
| `nets` | for some members, a table of pin = net | | every pin on its own name | members and pins that exist, net names of letters, digits and underscores, ring pins left on their nets |
| `ring` | ring kind | | by the first member's polarity | as for `DeviceArray` |
| `turned` | names of the members that stand mirrored, gates down | | none | member names |
| `exits` | side on which each named net is joined: `left`, `right` or `both` | | `both` | a net of some member |
| `partners` | pairs of nets whose columns are drawn to one length | | none | two different nets in each pair |
| `inner` | ring inner box (x0, y0, x1, y1) | um | fitted | must hold every member with 0.4 um clearance |

| Kind | Parameters | Accepted | Refused |
|---|---|---|---|
| members | `members` | a list of two or more rastel primitives | text, a table, a list of fewer than two, an item that is no primitive or is a group |
| member names | `turned` | a list of strings | text, an item that is no string |
| net maps | `nets` | a table from member names to tables of pin = net | a list, a member mapped to anything but a table, a net that is no name |
| sides | `exits` | a table from nets to `left`, `right` or `both` | a list, any other side |
| pairs | `partners` | a list of pairs of two different nets | text, an item that is not two strings, a pair of one net twice |

The group also makes these refusals:

| Refused when | Checked in |
|---|---|
| a member listed twice | `row_group.member_list` |
| members of two polarities | `RowGroup` |
| a ring that cannot tie the members' device type, or a member whose body is not the ring's net | `Primitive.take_ring`, `RowGroup` |
| a name in `turned` or `nets` that is no member | `RowGroup` |
| a pin in `nets` that its member does not have, a ring pin mapped to another net, or two pins of one member on one signal net | `RowGroup` |
| a net in `exits` that no member has | `RowGroup` |
| a member whose row width puts its centre off the 5 nm grid | `GroupStack.draw` |
| a shared net that has no side that every member holding it reaches | `GroupStack.joins` |
| a diffusion out of reach of the ring's taps, as above | `RowGroup.layout` |

The ports are every net of the members in the order in which they first appear, member by member in the order of each member's pins, then the body and, with a `dnw` ring, `VDNW`. A net whose every pin is an input is an input, and every other net is `inout`. The schematic holds every member's devices and dummies, each named after its member (`diff_pair_n_A`, `latch_pair_n_DUMMY1`) and with its nets under the group's names.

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
| `sd_orders` | diffusion track order of each row, nearest the row first; an entry is a net, a tuple of nets sharing a line from left to right, or None for an empty pitch | required | one per row, naming every diffusion net of its row |
| `gate_orders` | gate track order of each row, in the same form | required | one per row, naming every gate net of its row |
| `tied` | the net that the ring joins across bands | required | |
| `jumpers_left` | nets joined by jumpers on the left, nearest the row first | none | each net on at least two bands |
| `jumpers_right` | nets joined by jumpers on the right, nearest the row first | none | each net on at least two bands |
| `full_height` | nets whose jumpers all span the tracks of every one of them | none | each net with a jumper |
| `exits` | side on which each named net leaves the stack: `left`, `right` or `both` | `both` for every net | |
| `common_reach` | nets whose strips and stubs all reach the farthest of their tracks in each band | none | |
| `facing` | whether two rows face each other with their `gates` or their `diffusion` | `gates` | `diffusion` only with two rows |

## Signed-off cells

The cells in `src/rastel/catalogue.py` are listed below, with the fingers of each device summed over its rows. The first ten carry the names that the plan fixes. `tail_switch` and `reset_switches` are the comparator's other sub-cells, and `diff_pair_n`, `latch_pair_n`, `latch_pair_p` and these two are drawn at the sizes that `doc/sizing.md` settled (`COMPARATOR` in the catalogue). `gated_comparator_n` and `gated_comparator_p` are the comparator's two groups, which the block places: the tail switch, the input pair and the NMOS latch pair in one p-tap ring, and the reset switches and the PMOS latch pair in one n-tap ring. `row_group_n` and `row_group_p` group other catalogued cells, so that `RowGroup` is signed off apart from the comparator as well. The others are further sizes of each primitive, so that every primitive is signed off at more than one size.

A group's row gives the device type, W and L of its first member, and lists the devices of every member under the member's name, where the member's dummies appear as devices too. Its gate orders are those of its two lowest rows.

| Cell | Primitive | Device | W per finger | L | Devices and fingers | Rows | Ring | Ports in order |
|---|---|---|---|---|---|---|---|---|
| `guard_ring_ptap` | `GuardedDevice` | nfet_01v8_lvt | 1 um | 0.35 um | M 2 | 1 | ptap | `D G S VSS` |
| `guard_ring_ntap` | `GuardedDevice` | pfet_01v8_lvt | 1 um | 0.35 um | M 2 | 1 | ntap | `D G S VDD` |
| `diff_pair_n` | `DiffPair` | nfet_01v8_lvt | 3 um | 0.35 um | A 8, B 8 | 2 | ptap | `GA GB DA DB S VSS` |
| `latch_pair_n` | `LatchPair` | nfet_01v8_lvt | 1 um | 0.35 um | A 2, B 2 | 1 | ptap | `DA DB SA SB VSS` |
| `latch_pair_p` | `LatchPair` | pfet_01v8_lvt | 0.42 um | 0.35 um | A 2, B 2 | 1 | ntap | `DA DB SA SB VDD` |
| `guard_ring_dnw` | `DeviceArray` | nfet_01v8_lvt | 1 um | 0.35 um | A 2, B 2 | 1 | dnw | `DA GA S DB GB VPW VDNW` |
| `device_array_n` | `DeviceArray` | nfet_01v8_lvt | 1 um | 0.35 um | A 2, B 4, C 2 | 1 | ptap | `DA GA S DB GB DC GC SC VSS` |
| `device_array_p` | `DeviceArray` | pfet_01v8_lvt | 1 um | 0.35 um | A 2, B 4, C 2 | 1 | ntap | `DA GA S DB GB DC GC SC VDD` |
| `current_mirror_n` | `CurrentMirror` | nfet_01v8_lvt | 1 um | 1 um | REF 2, OUT1 4 | 1 | ptap | `REF OUT1 S VSS` |
| `current_mirror_p` | `CurrentMirror` | pfet_01v8_lvt | 1 um | 1 um | REF 2, OUT1 4 | 1 | ntap | `REF OUT1 S VDD` |
| `tail_switch` | `DeviceArray` | nfet_01v8_lvt | 2.5 um | 0.35 um | T 7 | 1 | ptap | `D G VSS` |
| `reset_switches` | `DeviceArray` | pfet_01v8_lvt | 0.84 um | 0.35 um | RP 1, EPQ 1, RQ 1, RN 1, EOUT 1, RO 1 | 1 | ntap | `P CLK Q OUTN OUTP VDD` |
| `gated_comparator_n` | `RowGroup` | nfet_01v8_lvt | 2.5 um | 0.35 um | tail_switch_T 7, tail_switch_DUMMY1 1, tail_switch_DUMMY2 1, diff_pair_n_A 8, diff_pair_n_B 8, diff_pair_n_DUMMY1 4, latch_pair_n_A 2, latch_pair_n_B 2, latch_pair_n_DUMMY1 1, latch_pair_n_DUMMY2 1, latch_pair_n_DUMMY3 1 | 4 | ptap | `TAIL CLK INP INN P Q OUTN OUTP VSS` |
| `gated_comparator_p` | `RowGroup` | pfet_01v8_lvt | 0.84 um | 0.35 um | reset_switches_RP 1, reset_switches_EPQ 1, reset_switches_RQ 1, reset_switches_RN 1, reset_switches_EOUT 1, reset_switches_RO 1, reset_switches_DUMMY1 2, latch_pair_p_A 2, latch_pair_p_B 2, latch_pair_p_DUMMY1 1, latch_pair_p_DUMMY2 1, latch_pair_p_DUMMY3 1 | 2 | ntap | `P CLK Q OUTN OUTP VDD` |
| `guard_ring_ptap_w2` | `GuardedDevice` | nfet_01v8_lvt | 2 um | 0.5 um | M 4 | 1 | ptap | `D G S VSS` |
| `guard_ring_dnw_odd` | `DeviceArray` | nfet_01v8_lvt | 2 um | 0.5 um | A 1, B 3, C 2 | 1 | dnw | `DA GA S DB GB DC VPW VDNW` |
| `device_array_n_long` | `DeviceArray` | nfet_01v8_lvt | 0.5 um | 1 um | A 1, B 3, C 2 | 1 | ptap | `DA GA S DB GB DC VSS` |
| `current_mirror_n_1to4` | `CurrentMirror` | nfet_01v8_lvt | 1 um | 1 um | REF 2, OUT1 8 | 1 | ptap | `REF OUT1 S VSS` |
| `current_mirror_p_1to1to2` | `CurrentMirror` | pfet_01v8_lvt | 1 um | 1 um | REF 4, OUT1 4, OUT2 8 | 1 | ntap | `REF OUT1 OUT2 S VDD` |
| `diff_pair_n_single_row` | `DiffPair` | nfet_01v8_lvt | 1 um | 0.35 um | A 4, B 4 | 1 | ptap | `GA GB DA DB S VSS` |
| `diff_pair_p` | `DiffPair` | pfet_01v8_lvt | 1 um | 0.35 um | A 8, B 8 | 2 | ntap | `GA GB DA DB S VDD` |
| `latch_pair_p_w1` | `LatchPair` | pfet_01v8_lvt | 1 um | 0.35 um | A 2, B 2 | 1 | ntap | `DA DB SA SB VDD` |
| `latch_pair_n_wide` | `LatchPair` | nfet_01v8_lvt | 2 um | 0.35 um | A 4, B 4 | 1 | ptap | `DA DB SA SB VSS` |
| `row_group_n` | `RowGroup` | nfet_01v8_lvt | 1 um | 1 um | current_mirror_n_1to4_REF 2, current_mirror_n_1to4_OUT1 8, current_mirror_n_1to4_DUMMY1 2, device_array_n_A 2, device_array_n_B 4, device_array_n_C 2, device_array_n_DUMMY1 1, device_array_n_DUMMY2 1, device_array_n_DUMMY3 1, latch_pair_n_wide_A 4, latch_pair_n_wide_B 4, latch_pair_n_wide_DUMMY1 2, latch_pair_n_wide_DUMMY2 2 | 3 | ptap | `IBIAS TAIL SRC XA GA XB GB DC GC OUTA OUTB VSS` |
| `row_group_p` | `RowGroup` | pfet_01v8_lvt | 1 um | 1 um | current_mirror_p_1to1to2_REF 4, current_mirror_p_1to1to2_OUT1 4, current_mirror_p_1to1to2_OUT2 8, current_mirror_p_1to1to2_DUMMY1 2, diff_pair_p_A 8, diff_pair_p_B 8, diff_pair_p_DUMMY1 4 | 3 | ntap | `REF TAIL OUT2 S GA GB DA DB VDD` |

The gates of each row follow in this order, where d is a dummy. `tests/test_manual.py` writes both tables from the catalogue and fails when a row differs from this page.

| Cell | First row | Second row |
|---|---|---|
| `guard_ring_ptap` | d M M d |  |
| `guard_ring_ntap` | d M M d |  |
| `diff_pair_n` | d A A B B B B A A d | d B B A A A A B B d |
| `latch_pair_n` | d A A d B B d |  |
| `latch_pair_p` | d A A d B B d |  |
| `guard_ring_dnw` | d A A B B d |  |
| `device_array_n` | d A A B B B B d C C d |  |
| `device_array_p` | d A A B B B B d C C d |  |
| `current_mirror_n` | d OUT1 OUT1 REF REF OUT1 OUT1 d |  |
| `current_mirror_p` | d OUT1 OUT1 REF REF OUT1 OUT1 d |  |
| `tail_switch` | d T T T T T T T d |  |
| `reset_switches` | d RP EPQ RQ RN EOUT RO d |  |
| `gated_comparator_n` | d T T T T T T T d | d A A B B B B A A d |
| `gated_comparator_p` | d RP EPQ RQ RN EOUT RO d | d A A d B B d |
| `guard_ring_ptap_w2` | d M M M M d |  |
| `guard_ring_dnw_odd` | d A d B B B d C C d |  |
| `device_array_n_long` | d d A d B B B d C C d d |  |
| `current_mirror_n_1to4` | d OUT1 OUT1 OUT1 OUT1 REF REF OUT1 OUT1 OUT1 OUT1 d |  |
| `current_mirror_p_1to1to2` | d OUT2 OUT2 REF REF OUT1 OUT1 OUT2 OUT2 OUT2 OUT2 OUT1 OUT1 REF REF OUT2 OUT2 d |  |
| `diff_pair_n_single_row` | d A A B B B B A A d |  |
| `diff_pair_p` | d A A B B B B A A d | d B B A A A A B B d |
| `latch_pair_p_w1` | d A A d B B d |  |
| `latch_pair_n_wide` | d A A d B B B B d A A d |  |
| `row_group_n` | d OUT1 OUT1 OUT1 OUT1 REF REF OUT1 OUT1 OUT1 OUT1 d | d A A B B B B d C C d |
| `row_group_p` | d OUT2 OUT2 REF REF OUT1 OUT1 OUT2 OUT2 OUT2 OUT2 OUT1 OUT1 REF REF OUT2 OUT2 d | d A A B B B B A A d |

CI runs `signoff run signoff/gated_comparator.toml`, which checks that every catalogued cell passes DRC, LVS and extraction by itself. The same configuration compares the committed views in `xschem/` with those in `build/xschem/`.

### Layouts

Each picture was made by KLayout from the cell's built GDS, with the kit's layer colours, by `make pictures`, which runs `$PYTHON_EXE scripts/layout_png.py doc/pictures build/gds/*.gds` after `make build`. Every picture is 400 pixels wide.

The pictures of `diff_pair_n`, `diff_pair_p`, `gated_comparator_n`, `gated_comparator_p`, `row_group_n` and `row_group_p` were made from a build into a scratch folder instead, by these two commands:

```
PYTHONPATH=src python3 -m rastel build row_group_n row_group_p gated_comparator diff_pair_n diff_pair_p -o /tmp/docbuild -j 4
$PYTHON_EXE scripts/layout_png.py doc/pictures /tmp/docbuild/gds/row_group_n.gds /tmp/docbuild/gds/row_group_p.gds /tmp/docbuild/gds/gated_comparator_n.gds /tmp/docbuild/gds/gated_comparator_p.gds /tmp/docbuild/gds/diff_pair_n.gds /tmp/docbuild/gds/diff_pair_p.gds
```

![guard_ring_ptap](pictures/guard_ring_ptap.png)

`guard_ring_ptap`

![guard_ring_ntap](pictures/guard_ring_ntap.png)

`guard_ring_ntap`

![diff_pair_n](pictures/diff_pair_n.png)

`diff_pair_n`, from the scratch build above

![latch_pair_n](pictures/latch_pair_n.png)

`latch_pair_n`

![latch_pair_p](pictures/latch_pair_p.png)

`latch_pair_p`

![guard_ring_dnw](pictures/guard_ring_dnw.png)

`guard_ring_dnw`

![device_array_n](pictures/device_array_n.png)

`device_array_n`

![device_array_p](pictures/device_array_p.png)

`device_array_p`

![current_mirror_n](pictures/current_mirror_n.png)

`current_mirror_n`

![current_mirror_p](pictures/current_mirror_p.png)

`current_mirror_p`

![tail_switch](pictures/tail_switch.png)

`tail_switch`

![reset_switches](pictures/reset_switches.png)

`reset_switches`

![gated_comparator_n](pictures/gated_comparator_n.png)

`gated_comparator_n`, from the scratch build above

![gated_comparator_p](pictures/gated_comparator_p.png)

`gated_comparator_p`, from the scratch build above

![guard_ring_ptap_w2](pictures/guard_ring_ptap_w2.png)

`guard_ring_ptap_w2`

![guard_ring_dnw_odd](pictures/guard_ring_dnw_odd.png)

`guard_ring_dnw_odd`

![device_array_n_long](pictures/device_array_n_long.png)

`device_array_n_long`

![current_mirror_n_1to4](pictures/current_mirror_n_1to4.png)

`current_mirror_n_1to4`

![current_mirror_p_1to1to2](pictures/current_mirror_p_1to1to2.png)

`current_mirror_p_1to1to2`

![diff_pair_n_single_row](pictures/diff_pair_n_single_row.png)

`diff_pair_n_single_row`

![diff_pair_p](pictures/diff_pair_p.png)

`diff_pair_p`, from the scratch build above

![latch_pair_p_w1](pictures/latch_pair_p_w1.png)

`latch_pair_p_w1`

![latch_pair_n_wide](pictures/latch_pair_n_wide.png)

`latch_pair_n_wide`

![row_group_n](pictures/row_group_n.png)

`row_group_n`, from the scratch build above

![row_group_p](pictures/row_group_p.png)

`row_group_p`, from the scratch build above

## Building

The build needs `PDK_ROOT` to name the folder that holds `sky130A`, with `magic` and `xschem` on the path.

| Command | Action |
|---|---|
| `rastel list` | prints every catalogued cell with its primitive, and every block |
| `rastel build [CELL ...] [-j N]` | writes every view of the named cells, or of every cell when none is named, building N cells at once (1 by default) |
| `rastel build -o DIR` | writes the views under DIR instead of `build` |
| `rastel build --cells FILE` | writes every view of the cells that a cells file lists (see below) |
| `make build` | a phony target that runs `rastel build` on every cell, with one job per processor |

A block (so far `gated_comparator`) is built after the cells, because its schematic instantiates their symbols. Naming a block brings its sub-cells into the build, and its netlist is written in the simulation format (see Schematic above). A build without cell names builds every cell and block, and first empties `build/tcl`, `build/mag`, `build/gds`, `build/xschem` and `build/netlist`, so that no stale view survives. A build holds its folder through the lock file `.rastel-build.lock` in it, and a second build into the same folder waits until the first has finished. Two builds that wrote one folder at once could each delete or rewrite a netlist that the other had just written and was about to read (seen as `xschem wrote no netlist` and as a netlist with no `.subckt` line). The command exits with status 1 when any cell has a problem. These files are written for each cell:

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

A `RowGroup` is made from primitive objects in the same way. This group stands a tail switch, turned with its gates down, under a two-row input pair in one p-tap ring, and joins the switch's drain to the pair's source as the net `TAIL`:

```python
tail = rastel.DeviceArray("stage_tail", "nfet_01v8_lvt", w=2.0, l=0.5,
                          devices=[{"name": "T", "fingers": 4, "d": "TAIL", "g": "CLK", "s": "VSS"}])
pair = rastel.DiffPair("stage_pair", "nfet_01v8_lvt", w=1.0, l=0.5, fingers=8, rows=2, nets={"s": "TAIL"})
stage = rastel.RowGroup("input_stage", [tail, pair], turned=["stage_tail"])
views = rastel.build(stage, "build")
```

A cells file is a TOML file of `[[cell]]` tables. Each table gives the cell's `name`, its `primitive` and any of that primitive's parameters by their constructor names. The primitive kinds are these:

| `primitive` | Class | Parameters |
|---|---|---|
| `guard_ring` | `GuardedDevice` | `name`, `kind`, `device_type`, `w`, `l`, `fingers`, `dummies`, `nets`, `inner` |
| `diff_pair` | `DiffPair` | `name`, `device_type`, `w`, `l`, `fingers`, `rows`, `pattern`, `dummies`, `nets`, `inner` |
| `latch_pair` | `LatchPair` | `name`, `device_type`, `w`, `l`, `fingers`, `pattern`, `dummies`, `nets`, `inner` |
| `device_array` | `DeviceArray` | `name`, `device_type`, `w`, `l`, `devices`, `dummies`, `ring`, `inner`, `well` |
| `current_mirror` | `CurrentMirror` | `name`, `device_type`, `w`, `l`, `fingers`, `ratios`, `pattern`, `dummies`, `ring`, `nets`, `inner` |

A cells file has no kind for `RowGroup`, whose members are primitive objects. `rastel build --cells FILE [-o DIR] [-j N]` builds every cell of the file. Every cell is made and drawn in memory first, so a file with one wrong cell writes nothing. The command exits with status 1 and one line when the file is missing or is not TOML, holds a key other than `cell` at its top, lists no cell, gives a cell no name or no primitive, names an unknown primitive or an unknown parameter, lists a name twice, or gives a parameter of the wrong type or range. `examples/cells.toml` is such a file, and `tests/test_library_use.py` builds it.

## The thick-oxide device

`mos.check_device` accepts `nfet_03v3_nvt` as a device type, with a least L of 0.5 um and a least W of 0.42 um, so that its schematic can be written. Its layout is refused, because the drawing code holds only the 1.8 V rule values. `FingerRow.draw` raises a one-line `ParameterError` that names the device, before any file of the cell is written. No signed-off cell holds this device.
