Liberty core
============

Our Liberty reader is a hand-written tokenizer and parser
(vilscale/liberty/parser.py). One regular expression reads a whole ordinary
statement at a time (``name : value ;``, ``name (args) ;`` or ``{``, ``}``, a
comment), and anything unusual, such as a comment inside a statement or a
string continued over lines, goes to a careful token-by-token path for that
statement. Both paths build the same tree, which a test checks node by node on
the hd typical library. Open groups are kept on a stack of our own rather than
in Python's recursion, so a file nested 2000 groups deep reads, compares and
writes. A library becomes a tree of groups, simple
attributes, complex attributes, ``define`` statements and comments, in file
order. Every value keeps its source text, so a kit file writes back with its
own quoting and number spelling, and table strings are parsed into numbers
only when a table is asked for. Gzipped files are read directly. The writer
indents two spaces a level and writes one table row a line.

The grammar is OpenSTA's where the kits need it and a little beyond: stray
semicolons after a statement or a closing brace (``};``, ``;;``) are read and
dropped, complex attribute arguments may go without commas and are written
back with them, and a simple attribute's value may be an expression of
numbers, names, ``+ - * /`` and parentheses (``vimax : VDD + 0.5;``), kept as
its source text. Such a value is not evaluated, so asking it for a number is
an error naming its file and line. OpenSTA's variable statements
(``VDD = 1.8;``) and expressions inside complex attribute arguments are still
refused, and signoff/pending lists them.

A word, a colon and a word with nothing between them and a blank or a
punctuation mark after them are one word, because OpenSTA's scanner reads them
so. The group name in ``input_ccb (ccs_input_ccb_colon:a)``, a shape that CCS
noise libraries write, is therefore one unquoted name, and the writer writes it
back as it stands, which OpenSTA reads the same. For the same reason
``direction:input;`` and ``a:b:c`` or ``a : b`` between parentheses are errors
in OpenSTA and in our reader, while ``capacitance:0.5;`` reads in both, since a
point ends the colon word before it is complete.

Group names keep their source text like every other value. ``cell
("nokit\inv_1")`` is written back byte for byte, and the round trip compares
group names by that text, so a name respelled as ``"nokit\\inv_1"`` is a
difference even though both spellings unquote to the same name in our tree.
This matters because OpenSTA keeps every backslash of a string, ``\\`` and
``\"`` included, and reads the second spelling as another cell. A name changed
in code (``lib edit --rename``) is written from its new value, quoted, and its
backslashes are doubled only where one would escape a quote or a backslash.

A library holds one cell of each name, and every cell has a name. OpenSTA 3.1.0
reads two cells of one name without a word and keeps the last one, and it warns
of a cell without a name ("cell missing name") and leaves that cell out. We
refuse both at the line of the second or nameless cell, because a library with
two cells of one name is an error for every tool, and picking one of them
without a word would hide a hand edit gone wrong. A partial read checks every
cell, kept or not. The rule lives in the reader, so ``lib subset``, ``lib
edit`` and ``lib merge`` refuse such a library before they change anything.
The top group must be ``library``, and OpenSTA 3.1.0 crashed (segmentation
fault) on a file whose top group is a ``cell``.

``include_file (NAME);`` reads the named file in place of the statement, into
the group that is open there. OpenSTA opens NAME exactly as written between the
parentheses, relative to the working directory and not to the including file
(we ran ``sta`` on one library from three folders, and each read the
``cells.lib`` of its own folder), so we do the same, and a gzipped included
file reads like a plain one. The included file must hold whole statements and
close every group it opens. Its nodes remember its name and their own lines,
so an error inside it names the included file and the line there, where
OpenSTA names the included file too but counts its lines on from the
``include_file`` line. The writer writes the included statements inline where
``include_file`` stood, so a written library stands alone wherever it is read,
and a round trip compares equal because the tree holds the included statements
and never the ``include_file`` itself.

The round trip is parse, write, parse again and compare the two trees node by
node. A test runs it on every Liberty file the kits ship on this machine, read
in place: the 18 files of sky130_fd_sc_hd (two of them the 68 and 71 MB
``ccsnoise`` files) and the 3 gzipped files of sky130_fd_sc_hdll, on a
hand-written library of our own, and on the hd, hdll and merged libraries of a
CI run committed in examples/. The merge stage of every CI run also round-trips
the libraries it has just written. ``vilscale lib roundtrip FILE...`` does the same from the
command line and names the first node where the trees differ.

Errors
------

Bad input is an error naming the file and the line, and nothing is written.
Every case below is tested, most with an input of our own in
tests/cases/liberty/ and the ``include_file`` shapes with small files that the
tests write.

.. list-table::
   :header-rows: 1

   * - input
     - behaviour
   * - empty file, comments only, truncated file, unbalanced brace
     - error at the line of the unclosed group or the stray brace
   * - a garbled attribute or an unterminated string in a cell that a partial
       read does not keep
     - the same error as in a full read, because every byte is tokenized and
       checked
   * - an unterminated string
     - error at the line where the string opens
   * - a number that overflows (``1e999``) or underflows a non-zero mantissa
       to zero (``1e-999``)
     - error at its line, also inside a table string, where it names the row
   * - ``define`` with a missing argument or an unknown value type
     - error
   * - the same simple attribute twice in a group
     - both are kept, and the last one is the value, as in OpenSTA
   * - carriage-return line ends
     - lines counted for CR, LF and CRLF
   * - two cells of one name (areas 3.75 and 7.5), also in a partial read or
       with one of them in an included file
     - error at the second cell naming the line of the first, and ``lib
       subset``, ``lib edit`` and ``lib merge`` stop with it and write nothing.
       OpenSTA reads the file and keeps the second cell
   * - ``cell ()`` or ``cell ("")``
     - error at the cell. OpenSTA warns "cell missing name" of the first and
       leaves it out, and it reads the second as a cell with an empty name
   * - a top group other than ``library``, such as a ``cell`` cut out of a
       library
     - error at its line. OpenSTA crashed on a top group ``cell``
   * - ``include_file`` of a file that cannot be opened
     - error at the ``include_file`` line of the including file. OpenSTA
       only warns and reads on without the included statements
   * - ``include_file`` with the name in quotes or a blank after the name
     - OpenSTA takes the quotes and the blank as part of the name, so the file
       is not found, and the error says so
   * - ``include_file`` with a tab in it, with another ``)`` later on its line
       or with its ``(`` on the next line
     - error at its line. OpenSTA reports an include_file syntax error for
       the first two and ignores the third without a word
   * - ``include_file`` inside an included file, or a file that includes itself
     - error at the inner ``include_file`` line, or at the including line of a
       file that includes itself. OpenSTA refuses nested include files with an
       error, and so stops on a file that includes itself
   * - an included file that ends inside a group or closes a group it did not
       open
     - error at that line of the included file. OpenSTA reads the included
       text as part of one stream of tokens
   * - ``include_file`` outside the library group
     - error at its line
   * - ``cell ("nokit\inv_1")``
     - read as the name ``nokit\inv_1``, as OpenSTA reads it, and written back
       byte for byte
   * - ``input_ccb (ccs_input_ccb_colon:a)``
     - read as one name and written back unquoted, which OpenSTA reads the
       same. ``direction:input;`` and ``a:b:c`` or ``a : b`` between
       parentheses are errors at their line, as in OpenSTA
   * - ``--out`` of a ``lib`` command that is an existing folder, lies below
       a file or can't be written
     - error naming the path. Every output is written to a temporary file
       beside its target and renamed into place only when the library and
       twins.csv are both complete, so nothing is half-written

Conditions
~~~~~~~~~~

Every ``when`` is read as a Liberty Boolean expression and every ``sdf_cond``
as a conditional port expression of the Standard Delay Format Specification,
version 3.0, and every name in them must be a pin of the cell that holds
the attribute, also where it stands in a pin's ``timing`` or
``internal_power`` group. The reader checks each cell as its group closes, so
a cell that a partial read drops is checked as in a full read, and the writer
checks a tree before it writes anything.

.. list-table::
   :header-rows: 1

   * - attribute
     - operators
     - constants
   * - ``when``
     - ``!`` and a postfix ``'`` (not), ``&``, ``*`` and a space between
       operands (and), ``|`` and ``+`` (or), ``^`` (xor), parentheses
     - ``0``, ``1``
   * - ``sdf_cond``
     - ``!`` and ``~`` (not), ``&&``, ``||``, ``&``, ``|``, ``^``, ``==``,
       ``!=``, ``===``, ``!==``, parentheses
     - ``1'b0``, ``1'b1``, ``1'B0``, ``1'B1``, ``'b0``, ``'b1``, ``0``, ``1``

A name is a ``pin`` (``pin (D[3:0])`` counts as its four bits), a ``pg_pin``, a
``bus`` or ``bundle``, a bundle member, or a bus bit such as ``D[1]`` between
the ``bit_from`` and ``bit_to`` of the bus type. Names are case-sensitive. The
kits use only a few forms: a pin, a negated pin and conjunctions of both with
``&``, with or without enclosing parentheses, in ``when`` (``!A1&!A2&B1&C1``,
``(A1&!A2)``), and comparisons with ``1'b0`` or ``1'b1`` joined by ``&&`` in
``sdf_cond`` (``A1==1'b1&&B1_N==1'b0``). Unbalanced parentheses, an operator
without its operand, an unknown character, an empty expression or a name that
is no pin of the cell is an error at the attribute's line that names the cell,
for example::

    cond_when_unbalanced.lib:83: when "(A & !A" in cell cond_bad: unbalanced parentheses, '(' at character 1 is never closed

The hdll kit spells pins differently in its ``sdf_cond``. In its typical
file, 563 of them name a pin without its underscores or in lower case (``B1N``
for ``B1_N``, ``RESETB`` for ``RESET_B``, ``sleep`` for ``SLEEP``), and a test
holds that count, while the kit's Verilog models use the real pin names. We take such a name for the
one pin that it matches when underscores are dropped and case is ignored, and
count these, so the kit reads. A name that matches two pins that way is still
an error, and ``when`` gets no such allowance.

OpenSTA 3.1.0 on this machine, run as ``sta -no_init -exit`` on a script with
one ``read_liberty``, stops at an unbalanced ``when`` with ``Error: 1131 FILE
line N, when syntax error.`` and exit status 1. For a ``when`` in a ``timing``
group it names the attribute's line, as we do, and for one in a
``leakage_power`` group the group's line. It only warns of an unknown pin in a
``when`` (``Warning 1130: FILE line N, when references unknown port Z.``), and
it reads ``sdf_cond`` without looking into it, so we are stricter in both. A
pg_pin or a whole bus in a ``when`` passes both readers. The tests run sta on
our cases and check each of these statements.

A text is parsed once and then kept, and its names are checked once for each
set of pin names, because the kits repeat the same few conditions in many cells.

Units
-----

Units come from the header (``time_unit``, ``capacitive_load_unit``,
``voltage_unit``, ``current_unit``, ``leakage_power_unit``,
``pulling_resistance_unit``). vilscale/liberty/quantities.py gives the
quantity of every number: a simple attribute by its name (``max_transition`` is
a time, ``max_capacitance`` a capacitance, a ``leakage_power`` group's
``value`` a leakage power), a table's values by the table kind (``cell_rise`` a
time, ``rise_power`` an energy in capacitance unit times voltage unit squared)
and a table's index by its template's variable. ``attribute_si`` and
``table_si`` read any of them in SI, and a number whose quantity is not known
is an error rather than a number taken as it stands. The characteriser reads
the kit header through the same reader, so its unit table decides every
number we write.

Operations
----------

.. list-table::
   :header-rows: 1

   * - command
     - rule
   * - ``vilscale lib subset FILE --cells CELL... --out OUT``
     - keeps the listed cells, and the templates, bus types and wire loads
       that something kept names; the rest of the header stays
   * - ``vilscale lib edit FILE --set PATH=VALUE --delete PATH --rename PATH=NAME --scale PATH=FACTOR --out OUT``
     - the edits in the order given; a path that reaches nothing is an error
   * - ``vilscale lib merge FIRST SECOND --out OUT [--name NAME] [--cells CELL...] [--refused CELL=REASON] [--twins CSV]``
     - the first library's header wins, and the second library's cells,
       templates and bus types are converted to its units and slew convention

A missing cell, for subset as for merge, is an error that names the input
file and the line of the library group, for example ``ops_case.lib:2: library
vilscale_ops has no cell ops_nand``. Any other error about a library's content
names the file and line of the node concerned.

A path walks down from the library group, for example
``cell(sky130_fd_sc_hd__inv_8)/pin(Y)/timing[related_pin=A]/cell_rise``. A
segment is a group kind with an optional name in parentheses (``*`` matches
any name), optional attribute filters in brackets, and an optional position
such as ``timing[1]``. The last segment may name an attribute. ``--set`` reads
its value through the reader, so ``--set 'cell(X)/area=12.5'`` and
``--set 'cell(X)/pin(A)/direction=input'`` work and a value Liberty can't hold
fails. ``--rename`` of a template renames the tables that name it too, and
``--scale`` multiplies a table's values, never its index. A factor that takes
a value out of the range of a double, or that turns a non-zero value into zero,
is refused with the path, the value and its line, and nothing is written. This
includes a factor of 0 and one too small to read as anything else
(``--scale 'cell(X)/area=1e-330'``), while a zero value stays zero under any
factor.

Merge
~~~~~

The hd kit states ``slew_derate_from_library : 1.0`` and the hdll kit
``0.75``, both with 20 and 80 percent slew thresholds. A merged library has
one derate, so every transition of the second library is multiplied by
derate2 / derate1 on the way in: the values of ``rise_transition`` and
``fall_transition``, ``max_transition`` and every index whose variable is
``input_net_transition``, ``related_pin_transition``,
``constrained_pin_transition`` or ``input_transition_time`` (the last one is
the power tables' input transition). With hd first, an hdll
``max_transition`` of 1.5 ns becomes 1.125 ns.

The merge refuses libraries whose delay or slew thresholds, ``delay_model``,
nominal or operating voltage, temperature or process, constraint criterion
(``vilscale_constraint_criterion``) or die (``vilscale_die``) differ, and a
supply of the second library's ``voltage_map`` that the first lacks or holds
at another voltage, because none of these can be converted without simulating
again. The message names both values, for example ``nom_voltage (V) differs
(vilscale_a: 1.8, vilscale_b: 1.6)``. A cell in both libraries is refused
too. Templates that share a name but not their content are renamed with a
suffix (``del_1_7_7_2``) together with the second library's tables that name
them, and templates equal in content are shared. Where both libraries define
an attribute with different value types, the first library's ``define`` stays
if every value of the second library fits it.

A refusal names the file and line of the node concerned in the second
library, such as the attribute that differs, the ``operating_conditions``
group or the cell that is in both libraries. A wanted cell that neither
library holds names the first library's file and library group. A conversion
that takes a value out of range or turns it into zero is refused like such a
``--scale``, which can happen between units as far apart as ps and ns.

The merged library holds a comment in front of the second library's cells that
names both libraries and the derate ratio. A library name that holds ``*/``
(``nokit*/x``) would end that comment early, so the comment then says "the
second library" and "the first" instead of the names.

Twins
~~~~~

``sky130_fd_sc_hd__X`` and ``sky130_fd_sc_hdll__X`` are twins. A cell that the
merged library must hold (``--cells``) but neither library has, or whose
layout ``signoff extract`` refused (``--refused CELL=REASON``), is replaced by
its twin. Without the twin, the replacement is the cell of the twin's library
with the same base name, pins, directions and functions at the nearest drive,
the lower drive on a tie. The replacement keeps its own name, and every
replacement is listed in twins.csv (columns missing, replacement, rule,
reason) and in the header attribute ``vilscale_twins``. A cell with no
replacement is an error.

The data flow has the netlist stage write twins.csv, since that is where
``signoff extract`` refuses a layout. ``vilscale netlist`` still stops at a
refused layout, so for now the refusals reach the merge through
``--refused``, and signoff/pending lists the gap.

Sample
------

``vilscale char`` runs the cells of several kit libraries in one pool and
writes one library a kit library, each with its own kit's header conventions
(the hdll library states ``slew_derate_from_library : 0.75``). ``make merge``
merges the hd sample library (first) and the hdll sample library into
build/liberty/CORNER/vilscale_merged__CORNER.lib with twins.csv beside it, and
signoff/sample.toml judges the merged library in CI.

Two planted faults check this part, each a patch under tests/faults/ that
``signoff`` applies to a copy of the project:

.. list-table::
   :header-rows: 1

   * - fault
     - build
     - caught by
   * - the kit header reader takes the time unit 1000 times too large
     - scripts/again characterises hd inv_8 again, puts it back into the hd
       library and merges the sample again
     - ``signoff`` arcs, because every time of hd inv_8 is written 1000 times
       too small
   * - the merge swaps the names of hd and hdll twins
     - scripts/merge_sample merges the sample again
     - ``signoff`` liberty, because the areas no longer agree with the LEF

The characteriser reads the kit's index values with units read from the kit
tree itself, and the library writer converts its SI measurements with the
units of the kit header, both through our reader. A misread unit in the grid
read would put the simulations at slews 1000 times off (1.5 us for 1.5 ns), and
a misread unit in the header read reaches the written numbers, which is what
the fault plants.
