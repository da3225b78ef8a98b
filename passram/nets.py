"""Bit-cell net names for every .ic, save and probe of the whole-macro benches."""

# Column 0 of each bit is the drawn
# slice, simulated from its flat extracted netlist, in which the schematic's x1/n is
# written x1_n; an .ic on the schematic's name would not reach the net. The other three
# columns are schematic and keep the hierarchical names.
PROBED_CELL = (0, 0, 15)


def cell_net(bit, column, row, node):
    """Net `node` (q or qb) of the cell in row `row`, column `column` of bit `bit`."""
    if column != 0:
        return f"xmac.xarr.xbit{bit}.xcol{column}.xc{row}.{node}"
    return f"xmac.xarr.xbit{bit}.xslice.xc{row}_{node}"
