from pathlib import Path

import klayout.db as db

STREAM_HEADER = b"\x00\x06\x00\x02"  # length 6, HEADER record


def read_cell(path, cell_name, error, missing, unreadable, no_cell, stream_only=False):
    """Layout of PATH and its cell CELL_NAME.

    Trouble raises ERROR with the caller's own message, formatted with `path`, `cell` and, for
    an unreadable file, `reason`. KLayout also reads OASIS, DXF and CIF, so `stream_only` refuses
    anything but GDSII before KLayout sees it.
    """
    path = Path(path)
    if not path.is_file():
        raise error(missing.format(path=path, cell=cell_name))
    if stream_only:
        with path.open("rb") as stream:
            if stream.read(4) != STREAM_HEADER:
                raise error(unreadable.format(path=path, cell=cell_name, reason="not a GDSII stream"))
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(unreadable.format(path=path, cell=cell_name, reason=str(problem).partition("\n")[0])) from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(no_cell.format(path=path, cell=cell_name))
    return layout, cell
