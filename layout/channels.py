"""Rows stacked with a strap channel under each: Metal2 stubs from the terminals, one Metal3 track
a net in each channel, Metal4 risers for nets on several channels. The same scheme as layout/core.py."""
import gdstk

from draw import METAL2, METAL3, METAL3_PIN, METAL3_TEXT, METAL4, VIA, VIA1, VIA2, VIA3
from draw import GRID, M2_SPACE, STRAP, label, rect, snap, square, stack
from netlist import LayoutError

# TRACKS (um)
TRACK_PITCH = 0.80
CHANNEL_MARGIN = 0.60
RISER_PITCH = 1.0


def candidates(stub):
    """x positions inside a stub's span on the grid, nearest its centre first."""
    terminal = stub["terminal"]
    low, high = snap(terminal.low), snap(terminal.high)
    if high < low:
        high = low = snap((terminal.low + terminal.high) / 2)
    centre = snap((low + high) / 2)
    steps = int(round((high - low) / GRID)) + 1
    return sorted((snap(low + index * GRID) for index in range(steps)), key=lambda c: abs(c - centre))


def clear(stub, x, placed):
    return all(abs(other["x"] - x) >= STRAP + M2_SPACE
               or (other["net"] == stub["net"] and other["x"] == x)
               or other["y1"] + M2_SPACE <= stub["y0"] or stub["y1"] + M2_SPACE <= other["y0"]
               for other in placed if other is not stub)


def choose_x(stubs):
    """Pick each stub's x inside its span; stubs keep their spacing unless two of one net share an x.

    Narrow spans go first, each at the free x nearest its centre. Where a stub finds no room,
    one stub in its way moves to another free x of its own span.
    """
    placed = []
    for stub in sorted(stubs, key=lambda item: item["terminal"].high - item["terminal"].low):
        options = candidates(stub)
        found = next((x for x in options if clear(stub, x, placed)), None)
        if found is None:
            for x in options:
                blocking = [other for other in placed if not clear(stub, x, [other])]
                if len(blocking) != 1:
                    continue
                other, old = blocking[0], blocking[0]["x"]
                stub["x"] = x
                move = next((new for new in candidates(other)
                             if clear(other, new, placed + [stub])), None)
                if move is not None:
                    other["x"], found = move, x
                    break
                other["x"] = old
        if found is None:
            low, high = snap(stub["terminal"].low), snap(stub["terminal"].high)
            raise LayoutError(f"no room for the strap of {stub['net']} between {low} and {high}")
        stub["x"] = found
        placed.append(stub)
    return placed


def stack_rows(top, rows, quiet=()):
    """Place rows (dicts with cell, terminals, y0, y1) bottom up, each over its channel, and draw
    the straps. Returns the channels and, for each net, the stub positions in each channel."""
    channels = [{"below": None, "above": rows[0]}]
    for index, row in enumerate(rows):
        channels.append({"below": row, "above": rows[index + 1] if index + 1 < len(rows) else None})

    # track order: stubs from below and from above meet only on shared nets
    for channel in channels:
        lower = [t.net for t in (channel["below"]["terminals"] if channel["below"] else []) if t.direction > 0]
        upper = [t.net for t in (channel["above"]["terminals"] if channel["above"] else []) if t.direction < 0]
        shared = [net for net in dict.fromkeys(lower) if net in upper]
        order = [net for net in dict.fromkeys(lower) if net not in shared] + shared
        order += [net for net in dict.fromkeys(upper) if net not in shared]
        channel["nets"] = order
        offsets, offset = {}, 0.0
        for position, net in enumerate(order):
            if position:
                offset += TRACK_PITCH * (2 if net in quiet or order[position - 1] in quiet else 1)
            offsets[net] = offset
        channel["offsets"] = offsets
        channel["height"] = 2 * CHANNEL_MARGIN + offset + TRACK_PITCH

    y = 0.0
    for index, channel in enumerate(channels):
        channel["y0"] = y
        channel["tracks"] = {net: snap(y + CHANNEL_MARGIN + TRACK_PITCH / 2 + offset)
                             for net, offset in channel["offsets"].items()}
        y += channel["height"]
        if index < len(rows):
            row = rows[index]
            row["offset"] = snap(y - row["y0"])
            top.add(gdstk.Reference(row["cell"], (0, row["offset"])))
            y += row["y1"] - row["y0"]

    # stubs
    tracks = {}
    for index, channel in enumerate(channels):
        stubs = []
        for side, direction in (("below", +1), ("above", -1)):
            row = channel[side]
            if row is None:
                continue
            for terminal in row["terminals"]:
                if terminal.direction != direction:
                    continue
                start = terminal.y + row["offset"]
                track = channel["tracks"][terminal.net]
                if direction > 0:
                    y0, y1 = start - 0.15, track + STRAP / 2
                else:
                    y0, y1 = track - STRAP / 2, start + 0.15
                stubs.append({"terminal": terminal, "net": terminal.net, "y0": y0, "y1": y1, "start": start})
        for stub in choose_x(stubs):
            x, terminal = stub["x"], stub["terminal"]
            rect(top, METAL2, x - STRAP / 2, stub["y0"], x + STRAP / 2, stub["y1"])
            if terminal.start_layer == 1:
                square(top, VIA1, x, stub["start"], VIA)
            elif terminal.start_layer == 5:
                stack(top, x, stub["start"])
            track = channel["tracks"][stub["net"]]
            square(top, VIA2, x, track, VIA)
            tracks.setdefault(stub["net"], {}).setdefault(index, []).append(x)

    # risers for nets on several channels, left of everything
    (left, _), _ = top.bounding_box()
    risers = [net for net in tracks if len(tracks[net]) > 1]
    riser_x = {net: snap(left - 1.5 - position * RISER_PITCH) for position, net in enumerate(risers)}
    for net, by_channel in tracks.items():
        for index, xs in by_channel.items():
            track = channels[index]["tracks"][net]
            x0, x1 = min(xs), max(xs)
            if net in riser_x:
                x0 = riser_x[net]
                square(top, VIA3, x0, track, VIA)
            if x1 - x0 < 0.6:
                x1 = x0 + 0.6
            rect(top, METAL3, x0 - 0.25, track - STRAP / 2, x1 + 0.25, track + STRAP / 2)
        if net in riser_x:
            ys = [channels[index]["tracks"][net] for index in by_channel]
            rect(top, METAL4, riser_x[net] - STRAP / 2, min(ys) - 0.25, riser_x[net] + STRAP / 2, max(ys) + 0.25)
    return channels, tracks


def label_ports(top, ports, channels, tracks):
    """Each port's pin and text on its first track, at its first stub."""
    for port in ports:
        if port not in tracks:
            raise LayoutError(f"port {port} has no strap in the layout")
        index = min(tracks[port])
        track = channels[index]["tracks"][port]
        x = snap(min(tracks[port][index]))
        label(top, METAL3_PIN, METAL3_TEXT, port, x - 0.15, track - STRAP / 2, x + 0.15, track + STRAP / 2)
