# ------------------------------------------------------------------------------
# bbpll/rst.py    simple reStructuredText tables for generated reports
# ------------------------------------------------------------------------------


def simple_table(header, lines):
    """Lines of a simple table, every column as wide as its widest cell."""
    rows = [[str(cell) for cell in header]] + [[str(cell) for cell in line] for line in lines]
    if any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("every row of a table needs as many cells as its header")
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def text(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, text(rows[0]), rule] + [text(row) for row in rows[1:]] + [rule]
