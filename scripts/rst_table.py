# ------------------------------------------------------------------------------
# rst_table.py  RST grid table from rows of cells
# ------------------------------------------------------------------------------

def grid(rows):
    """The first row is the header. Every row must have as many cells."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule]
    for index, row in enumerate(rows):
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        lines.append(rule.replace("-", "=") if index == 0 else rule)
    return "\n".join(lines)
