import bisect
import heapq
import itertools

from .kit import VIA, METAL_SPACE, METAL_AREA, snap
from .devices import square, horizontal, vertical, at_least, RISER, VIA_REACH

# SCHEME
# A channel lies between two rows and holds Metal4 tracks, one net to a track. Metal3 drops reach the
# tracks from the rows on either side: strap risers, ring risers that bring a rail to a gate of the other
# kind, and links. A link is a Metal3 run through one or more rows that joins the tracks of one net in two
# channels, at an x that no other Metal3 of those rows and channels comes near, so links and ring risers
# never constrain the track order. Each net is joined by a spanning tree of the shortest pieces: a track
# between neighbouring drops in a channel, or a link between drops that line up in the next channel. A net
# may so hold several separate tracks in one channel. A strap riser that comes down close to one that comes
# up must end on a higher track, and the router orders the tracks so. Where that order has a cycle, the
# channel is split: drops from above end on tracks in its upper half and drops from below in its lower
# half, and a track with drops from both sides gets one in each half with a junction between them.
TRACK = 260
TRACK_PITCH = 500
TRACK_SPACE = 300
# Rows of one kind stand at least this far apart, and a PMOS row this far from an NMOS row, so that the
# NWell of the PMOS row keeps clear of the substrate ring of the NMOS row.
ROW_GAP = 600
WELL_GAP = 800
# Rail taps reach past the ring, so the outermost tracks keep this far from the rows to keep the drops that
# end on them a metal space clear of the taps.
TRACK_MARGIN = 100
CLEAR = RISER + METAL_SPACE
# Drops of one net in neighbouring channels are offered a link when they lie this close in x, and a link
# is costed with this height for every channel it crosses, since channels are sized only after routing.
ALIGN = 20000
CHANNEL_GUESS = 2000
LINK_DETOUR = 5000


class LayoutError(Exception):
    pass


class Drop:
    def __init__(self, net, x, side, source):
        self.net = net
        self.x = x
        self.side = side
        self.source = source
        self.channel = None
        self.segment = None


class Link:
    def __init__(self, net, x, top, bottom):
        self.net = net
        self.x = x
        self.top = top
        self.bottom = bottom
        self.drops = None
        self.ends = {}


class Channel:
    def __init__(self, index, upper, lower):
        self.index = index
        self.upper = upper
        self.lower = lower
        self.drops = []
        self.passes = []
        self.feeds = {}
        self.runs = {}
        self.segments = {}
        self.junctions = {}
        self.split = False
        self.levels = {}
        self.count = 0

    def height(self):
        if self.upper is None or self.lower is None:
            gap = 0
        else:
            gap = ROW_GAP if self.upper.kind == self.lower.kind else WELL_GAP
        return max(gap, self.count * TRACK_PITCH + 2 * TRACK_MARGIN if self.count else 0)

    def top(self):
        return self.upper.outer.bottom if self.upper else self.lower.outer.top + self.height()

    def add(self, drop):
        drop.channel = self.index
        self.drops.append(drop)
        return drop

    def key(self, drop):
        return (drop.net, drop.segment, drop.side if self.split else None)

    def y(self, key):
        spare = (self.height() - self.count * TRACK_PITCH) // 2
        return self.top() - spare - self.levels[key] * TRACK_PITCH - TRACK_PITCH // 2


class Router:
    def __init__(self, drawing):
        self.drawing = drawing
        self.rows = drawing.rows
        self.rails = set(drawing.rails.values())
        self.outside = [sign * x for x in drawing.spine_x.values() for sign in (-1, 1)]
        count = len(self.rows)
        self.channels = [Channel(index, self.rows[index - 1] if index else None,
                                 self.rows[index] if index < count else None) for index in range(count + 1)]
        self.links = []
        self.tracks = {}
        self.gather()
        self.feed()
        self.connect()
        for channel in self.channels:
            self.divide(channel)
            self.level(channel)

    # DROPS
    def gather(self):
        for index, row in enumerate(self.rows):
            channel = self.channels[index + 1 if row.facing == "down" else index]
            side = "upper" if row.facing == "down" else "lower"
            across = channel.lower if side == "upper" else channel.upper
            for item in row.items:
                for number, riser in enumerate(item.placed_risers()):
                    row.columns.append((riser.x, riser.net))
                    if riser.net == row.rail:
                        row.taps.append((item, number))
                        continue
                    channel.add(Drop(riser.net, riser.x, side, (item, number)))
                    if riser.net in self.rails:
                        if across is None or across.rail != riser.net:
                            raise LayoutError("%s has a terminal on %s, but the row across the channel it faces "
                                              "is no %s row" % (item.name, riser.net, riser.net))
                        channel.feeds[riser.net] = across

    def feed(self):
        """Bring a rail up or down from the ring across the channel to the gates that need it."""
        for channel in self.channels:
            for net, row in sorted(channel.feeds.items()):
                xs = [drop.x for drop in channel.drops if drop.net == net]
                # A passive row may be wider than the ring across the channel, so the feed keeps to the ring.
                low, high = row.left + row.margin, row.right - row.margin
                target = min(max(snap(sum(xs) / len(xs)), low), high)
                x = self.free(target, net, [], [channel.index], row.columns)
                if not low <= x <= high:
                    raise LayoutError("the ring of a %s row has no room to feed %s across the channel"
                                      % (row.kind, net))
                side = "lower" if row is channel.lower else "upper"
                channel.add(Drop(net, x, side, row))
                row.pads["up" if side == "lower" else "down"].append(x)

    # LINKS
    def connect(self):
        shapes, places = {}, {}
        for channel in self.channels:
            for drop in channel.drops:
                if drop.net not in self.rails:
                    places.setdefault(drop.net, {}).setdefault(channel.index, []).append((drop.x, drop.side))
        for net, found in places.items():
            for index, drops in found.items():
                shapes[(index, tuple(sorted(drops)))] = net
        done = set()
        for net in sorted(places, key=lambda net: (-sum(map(len, places[net].values())), net)):
            if net in done:
                continue
            links = self.route(net)
            done.add(net)
            matches = {}
            for index, drops in places[net].items():
                partner = shapes.get((index, tuple(sorted((-x, side) for x, side in drops))))
                if partner not in (None, net):
                    matches.setdefault(partner, set()).add(index)
            partner = max(sorted(matches), key=lambda other: len(matches[other])) if matches else None
            if partner is not None and partner not in done:
                self.route(partner, self.mirror(net, partner, links, matches[partner]))
                done.add(partner)

    def mirror(self, net, partner, links, channels):
        """Lay the mirror image of a net's routing for its partner in the channels where their drops are mirror
        images, as far as it is free, and return the pairs of the partner's drops so joined."""
        images = {}
        for index in channels:
            for drop in self.channels[index].drops:
                if drop.net == partner and not isinstance(drop.source, Link):
                    images[(index, -drop.x, drop.side)] = drop
        for link in links:
            if link.top not in channels or link.bottom not in channels:
                continue
            rows, reach = range(link.top, link.bottom), range(link.top, link.bottom + 1)
            if self.free(-link.x, partner, rows, reach) != -link.x:
                continue
            start, end = self.link(partner, -link.x, link.top, link.bottom)
            images[(link.top, link.x, "lower")] = start
            images[(link.bottom, link.x, "upper")] = end
        joined = []
        for index in channels:
            for first, second in self.channels[index].runs.get(net, []):
                pair = [images.get((index, drop.x, drop.side)) for drop in (first, second)]
                if None not in pair:
                    joined.append(pair)
        return joined

    def route(self, net, joined=()):
        """Join the drops of one net by Kruskal's algorithm over tracks between neighbours and links, and
        return the links it laid. Pairs already joined are taken as given."""
        laid = len(self.links)
        places = {}
        for channel in self.channels:
            drops = sorted((drop for drop in channel.drops if drop.net == net), key=lambda drop: drop.x)
            if drops:
                places[channel.index] = drops
        parent = {}

        def find(drop):
            while parent.get(drop, drop) is not drop:
                drop = parent[drop]
            return drop

        def tie(first, second):
            top, bottom = find(first), find(second)
            if top is not bottom:
                parent[top] = bottom
            if first.channel == second.channel:
                self.channels[first.channel].runs.setdefault(net, []).append((first, second))

        for first, second in joined:
            tie(first, second)
        for link in self.links:
            if link.net == net:
                tie(*link.drops)
        heap, order = [], itertools.count()
        for index, drops in places.items():
            for first, second in zip(drops, drops[1:]):
                heapq.heappush(heap, (second.x - first.x, next(order), "track", (first, second)))
        indexes = sorted(places)
        far = max(drop.x for drops in places.values() for drop in drops) - min(
            drop.x for drops in places.values() for drop in drops)
        for top, bottom in zip(indexes, indexes[1:]):
            if bottom == top + 1:
                for upper in places[top]:
                    for lower in places[bottom]:
                        if abs(upper.x - lower.x) <= ALIGN:
                            cost = abs(upper.x - lower.x) + self.rise(top, bottom)
                            heapq.heappush(heap, (cost, next(order), "link", (upper, lower)))
            heapq.heappush(heap, (far + self.rise(top, bottom) + 1, next(order), "join", (top, bottom)))
        while heap:
            cost, _, kind, data = heapq.heappop(heap)
            if kind == "track":
                first, second = data
                if find(first) is not find(second):
                    tie(first, second)
            elif kind == "link":
                upper, lower = data
                if find(upper) is find(lower):
                    continue
                top, bottom = upper.channel, lower.channel
                x = self.free(snap((upper.x + lower.x) / 2), net, [top], [top, bottom])
                real = abs(upper.x - x) + abs(lower.x - x) + self.rise(top, bottom)
                if real > cost:
                    heapq.heappush(heap, (real, next(order), kind, data))
                    continue
                start, end = self.link(net, x, top, bottom)
                tie(upper, start)
                tie(start, end)
                tie(end, lower)
            else:
                top, bottom = data
                if any(find(upper) is find(lower) for upper in places[top] for lower in places[bottom]):
                    continue
                ends = self.join(net, top, bottom)
                upper = min(places[top], key=lambda drop: abs(drop.x - ends[0][0].x))
                lower = min(places[bottom], key=lambda drop: abs(drop.x - ends[-1][1].x))
                tie(upper, ends[0][0])
                for (start, end), (following, _) in zip(ends, ends[1:] + [(lower, None)]):
                    tie(start, end)
                    tie(end, following)
        return self.links[laid:]

    def rise(self, top, bottom):
        return sum(self.rows[index].height for index in range(top, bottom)) + (bottom - top + 1) * CHANNEL_GUESS

    def join(self, net, top, bottom):
        target = self.target(net, top, bottom)
        x = self.free(target, net, range(top, bottom), range(top, bottom + 1))
        if bottom - top == 1 or abs(x - target) <= LINK_DETOUR:
            return [self.link(net, x, top, bottom)]
        # No straight run lies near the tracks, so the net steps down one row at a time instead.
        ends = []
        for index in range(top, bottom):
            x = self.free(target, net, [index], [index, index + 1])
            ends.append(self.link(net, x, index, index + 1))
            target = x
        return ends

    def target(self, net, top, bottom):
        spans = [self.span(self.channels[index], net) for index in (top, bottom)]
        return snap((max(span[0] for span in spans) + min(span[1] for span in spans)) / 2)

    def span(self, channel, net, side=None):
        xs = [drop.x for drop in channel.drops if drop.net == net and side in (None, drop.side)]
        return min(xs), max(xs)

    def link(self, net, x, top, bottom):
        link = Link(net, x, top, bottom)
        self.links.append(link)
        start = self.channels[top].add(Drop(net, x, "lower", link))
        end = self.channels[bottom].add(Drop(net, x, "upper", link))
        link.drops = start, end
        for index in range(top + 1, bottom):
            self.channels[index].passes.append(x)
        for index in range(top, bottom):
            self.rows[index].columns.append((x, net))
        return start, end

    def free(self, target, net, rows, channels, extra=()):
        """The x nearest the target that keeps a Metal3 run clear of all other Metal3 in these rows and channels.
        It may lie right on a column of its own net, which it then runs along."""
        blocked = list(self.outside)
        own = []
        for x, owner in list(extra) + [column for index in rows for column in self.rows[index].columns]:
            (own if owner == net else blocked).append(x)
        for index in channels:
            channel = self.channels[index]
            blocked += [drop.x for drop in channel.drops if drop.net != net]
            blocked += channel.passes + [x for key, x in channel.junctions.items() if key[0] != net]
        return nearest(target, blocked, own)

    def divide(self, channel):
        """Cut each net's tracks in a channel into the separate pieces that its tree uses."""
        nets = {}
        for drop in channel.drops:
            nets.setdefault(drop.net, []).append(drop)
        for net, drops in nets.items():
            pieces = [(drop.x, drop.x) for drop in drops]
            if net in self.rails:
                pieces.append((min(drop.x for drop in drops), max(drop.x for drop in drops)))
            pieces += [(min(first.x, second.x), max(first.x, second.x)) for first, second in channel.runs.get(net, [])]
            merged = []
            for low, high in sorted(pieces):
                if merged and low < merged[-1][1] + CLEAR:
                    merged[-1][1] = max(merged[-1][1], high)
                else:
                    merged.append([low, high])
            starts = [low for low, _ in merged]
            for drop in drops:
                drop.segment = bisect.bisect_right(starts, drop.x) - 1
            for number, (low, high) in enumerate(merged):
                channel.segments[(net, number)] = (low, high)

    # LEVELS
    def level(self, channel):
        if not channel.drops:
            return
        above = {}
        lower = sorted((drop.x, id(drop), drop) for drop in channel.drops if drop.side == "lower")
        xs = [x for x, _, _ in lower]
        for drop in channel.drops:
            if drop.side != "upper":
                continue
            for _, _, other in lower[bisect.bisect_right(xs, drop.x - CLEAR):bisect.bisect_left(xs, drop.x + CLEAR)]:
                if other.net != drop.net:
                    above.setdefault(channel.key(other), set()).add(channel.key(drop))
        packed = pack(self.spans(channel), above)
        if packed is None:
            channel.split = True
            for key in sorted(channel.segments):
                drops = [drop for drop in channel.drops if (drop.net, drop.segment) == key]
                if len({drop.side for drop in drops}) == 2:
                    upper = [drop.x for drop in drops if drop.side == "upper"]
                    lower = [drop.x for drop in drops if drop.side == "lower"]
                    target = snap((max(min(upper), min(lower)) + min(max(upper), max(lower))) / 2)
                    channel.junctions[key] = self.free(target, key[0], [], [channel.index])
            spans = self.spans(channel)
            top = pack({key: span for key, span in spans.items() if key[2] == "upper"}, {})
            bottom = pack({key: span for key, span in spans.items() if key[2] == "lower"}, {})
            levels = dict(top[0])
            levels.update((key, level + top[1]) for key, level in bottom[0].items())
            packed = levels, top[1] + bottom[1]
        channel.levels, channel.count = packed

    def spans(self, channel):
        xs = {}
        for drop in channel.drops:
            xs.setdefault(channel.key(drop), []).append(drop.x)
        for (net, number), x in channel.junctions.items():
            for side in ("upper", "lower"):
                xs[(net, number, side)].append(x)
        if not channel.split:
            for key in xs:
                xs[key] += list(channel.segments[key[:2]])
        spans = {}
        for key, found in xs.items():
            shape = track(min(found), max(found), 0)
            spans[key] = (shape.left, shape.right)
        return spans

    # DRAWING
    def draw(self):
        draw = self.drawing.shape
        for channel in self.channels:
            vias = {key: [] for key in channel.levels}
            for drop in channel.drops:
                key = channel.key(drop)
                y = channel.y(key)
                vias[key].append(drop.x)
                if isinstance(drop.source, Link):
                    drop.source.ends[channel.index] = y
                    continue
                if isinstance(drop.source, tuple):
                    item, number = drop.source
                    start = item.placed_risers()[number].y
                else:
                    start = drop.source.ring_y("up" if drop.side == "lower" else "down")
                draw("Metal3", vertical(drop.x, min(start, y) - VIA_REACH, max(start, y) + VIA_REACH, RISER))
            for (net, number), x in channel.junctions.items():
                low, high = channel.y((net, number, "lower")), channel.y((net, number, "upper"))
                draw("Metal3", vertical(x, low - VIA_REACH, high + VIA_REACH, RISER))
                vias[(net, number, "upper")].append(x)
                vias[(net, number, "lower")].append(x)
            for key, xs in vias.items():
                y = channel.y(key)
                if not channel.split:
                    xs = xs + list(channel.segments[key[:2]])
                shape = track(min(xs), max(xs), y)
                draw("Metal4", shape)
                self.tracks.setdefault(key[0], []).append(shape)
                # Drops of one net closer than a metal space share one via and a bar across them.
                for group in clusters(sorted(set(xs)), CLEAR):
                    draw("Via3", square(group[0], y, VIA))
                    if len(group) > 1:
                        draw("Metal3", horizontal(group[0] - RISER // 2, group[-1] + RISER // 2, y, 2 * VIA_REACH))
        for link in self.links:
            low, high = link.ends[link.bottom], link.ends[link.top]
            draw("Metal3", vertical(link.x, low - VIA_REACH, high + VIA_REACH, RISER))


def track(low, high, y):
    return at_least(horizontal(low - VIA_REACH, high + VIA_REACH, y, TRACK), 0, METAL_AREA)


def pack(spans, above):
    """Share levels between tracks that do not overlap, top down, each below every track it must lie under.
    A track and its mirror image about the centre line go on one level, so that both halves of a symmetric
    cell see the same neighbours."""
    partners = mirrors(spans)
    remaining = set(spans)
    levels = {}
    level = 0
    while remaining:
        ready = sorted((key for key in remaining if not (above.get(key, set()) & remaining)),
                       key=lambda key: (spans[key][0], str(key)))
        if not ready:
            return None
        taken = []
        for key in ready:
            if key not in remaining or not fits(spans[key], taken):
                continue
            group = [key]
            partner = partners.get(key)
            if partner in remaining and partner in ready:
                if not fits(spans[partner], taken + [spans[key]]):
                    continue
                group.append(partner)
            for chosen in group:
                levels[chosen] = level
                taken.append(spans[chosen])
                remaining.discard(chosen)
        level += 1
    return levels, level


def mirrors(spans):
    """Pair each track with the track of another net that is, within a fifth of its length, its mirror image."""
    best = {}
    for key, (low, high) in spans.items():
        for other, (first, last) in spans.items():
            if other[0] == key[0] or not fits((first, last), [(low, high)]):
                continue
            shared = min(high, -first) - max(low, -last)
            score = shared / max(high - low, last - first)
            if score >= 0.8 and score > best.get(key, (0, None))[0]:
                best[key] = (score, other)
    return {key: other for key, (_, other) in best.items() if best.get(other, (0, None))[1] == key}


def fits(span, taken):
    return all(span[0] >= high + TRACK_SPACE or span[1] <= low - TRACK_SPACE for low, high in taken)


def nearest(target, blocked, own=()):
    spans = []
    for x in sorted(blocked):
        if spans and x - CLEAR < spans[-1][1]:
            spans[-1][1] = x + CLEAR
        else:
            spans.append([x - CLEAR, x + CLEAR])
    starts = [span[0] for span in spans]
    own = sorted(set(own))
    best = None
    candidates = [target] + [edge for span in spans for edge in span]
    candidates += own + [x + sign * CLEAR for x in own for sign in (-1, 1)]
    for x in candidates:
        index = bisect.bisect_right(starts, x) - 1
        if index >= 0 and spans[index][0] < x < spans[index][1]:
            continue
        index = bisect.bisect_left(own, x)
        if any(0 < abs(x - column) < CLEAR for column in own[max(0, index - 1):index + 1]):
            continue
        if best is None or (abs(x - target), abs(x), x) < (abs(best - target), abs(best), best):
            best = x
    return best


def clusters(xs, distance):
    groups = []
    for x in xs:
        if groups and x - groups[-1][-1] < distance:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups
