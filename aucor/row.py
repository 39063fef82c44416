"""A row of gates on one diffusion, the building block of every transistor primitive."""

from dataclasses import dataclass

from . import tech
from .cell import Device

C = tech.LICON_SIZE
M = tech.MCON_SIZE
V = tech.VIA_SIZE

# one source or drain region between gates
SD_WIDTH = max(2 * tech.LICON_GATE_SPACE + C, tech.POLY_SPACE, tech.MV_DIFF_WIDTH)
STRIP = M + 2 * tech.M1_ENC_MCON_END          # met1 strip width, 0.29 um
TRACK = V + 2 * tech.M2_ENC_VIA               # met2 track height, 0.26 um
TRACK_VIA2 = tech.VIA2_SIZE + 2 * tech.M2_ENC_VIA2  # a track that via2 can land on, 0.28 um
TRACK_GAP = tech.um(0.2)                      # diffusion edge to the first track's centre
GATE_STRIP = M + 2 * tech.M1_ENC_MCON_END     # met1 gate track height, 0.29 um
GATE_PITCH = GATE_STRIP + tech.M1_SPACE
AREA_LENGTH = tech.um(0.35)                   # shortest li1 strip that passes li.6 at 0.17 um wide


def spread(length, size, space, inset):
    """Offsets of as many cuts of `size` as fit in `length` with `inset` at each end, centred."""
    room = length - 2 * inset
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = (length - span) // 2
    return [first + index * (size + space) for index in range(count)]


@dataclass
class Finger:
    device: str
    gate: str


class Row:
    # Source and drain strips rise in met1 to met2 tracks above the row, and gates fall in
    # poly to li1 and met1 tracks below it, one track a net. A strip or gate passes under
    # the tracks nearer the row, so any assignment of nets to fingers can be wired.

    def __init__(self, type, w, l, fingers, regions, devices, sd_tracks=None, gate_tracks=None,
                 track=TRACK, heights=None):
        """fingers: Finger per gate, left to right; regions: the net of each diffusion region
        (one more than fingers); devices: name -> dict(drain, gate, source, body, dummy);
        l: one gate length for every finger, or a list with one a finger; heights: net ->
        height of its met2 track, where it differs from `track`."""
        if len(regions) != len(fingers) + 1:
            raise ValueError("a row needs one more diffusion region than gates")
        lengths = list(l) if isinstance(l, (list, tuple)) else [l] * len(fingers)
        if len(lengths) != len(fingers):
            raise ValueError("a row needs one gate length a finger")
        self.type, self.w, self.lengths = type, w, lengths
        self.fingers, self.regions, self.devices = fingers, regions, devices
        for index, finger in enumerate(fingers):
            nets = devices[finger.device]
            if {regions[index], regions[index + 1]} != {nets["drain"], nets["source"]}:
                raise ValueError(f"finger {index} of {finger.device} sits between "
                                 f"{regions[index]} and {regions[index + 1]}")
            if finger.gate != nets["gate"]:
                raise ValueError(f"finger {index} of {finger.device} has gate {finger.gate}")
        for name in devices:
            if len({length for finger, length in zip(fingers, lengths) if finger.device == name}) > 1:
                raise ValueError(f"the fingers of {name} differ in length")
        self.sd_tracks = sd_tracks or list(dict.fromkeys(regions))
        self.gate_tracks = gate_tracks or list(dict.fromkeys(f.gate for f in fingers))
        self.track = track
        self.heights = heights or {}
        self.track_boxes = {}
        self.gate_boxes = {}

    def region_x(self, index):
        return sum(self.lengths[:index]) + index * SD_WIDTH

    def gate_x(self, index):
        return self.region_x(index) + SD_WIDTH

    @property
    def length(self):
        return self.region_x(len(self.fingers)) + SD_WIDTH

    def draw(self, cell):
        w = self.w
        track = self.track
        box = cell.box
        box(tech.DIFF, 0, 0, self.length, w)
        implant = tech.NSDM if self.type == "nfet" else tech.PSDM
        grow = tech.SDM_ENC_DIFF
        box(implant, -grow, -grow, self.length + grow, w + grow)
        if self.type == "nfet":
            grow = tech.HVNTM_ENC_NDIFF
            box(tech.HVNTM, -grow, -grow, self.length + grow, w + grow)

        # source and drain contacts, li1 and met1
        contacts = spread(w, C, tech.LICON_SPACE, tech.DIFF_ENC_LICON_END)
        if not contacts:
            raise ValueError("width too small for a diffusion contact")
        li_bottom = contacts[0] - tech.LI_ENC_LICON_END
        li_top = contacts[-1] + C + tech.LI_ENC_LICON_END
        if li_top - li_bottom < AREA_LENGTH:
            grow = (AREA_LENGTH - (li_top - li_bottom) + 1) // 2
            li_bottom, li_top = li_bottom - grow, li_top + grow
        mcons = [li_bottom + y for y in spread(li_top - li_bottom, M, tech.MCON_SPACE, 0)]
        strip_bottom = mcons[0] - tech.M1_ENC_MCON
        track_y, heights = {}, {}
        bottom = w + TRACK_GAP - track // 2
        for net in self.sd_tracks:
            heights[net] = self.heights.get(net, track)
            track_y[net] = bottom + heights[net] // 2
            bottom += heights[net] + tech.M2_SPACE
        strips = {}
        for index, net in enumerate(self.regions):
            centre = self.region_x(index) + SD_WIDTH // 2
            for y in contacts:
                box(tech.LICON, centre - C // 2, y, centre + C - C // 2, y + C)
            box(tech.LI1, centre - C // 2, li_bottom, centre + C - C // 2, li_top)
            for y in mcons:
                box(tech.MCON, centre - M // 2, y, centre + M - M // 2, y + M)
            # as many vias as the net's track is tall
            track_bottom = track_y[net] - heights[net] // 2
            vias = [track_bottom + y for y in spread(heights[net], V, tech.VIA_SPACE, tech.M2_ENC_VIA)]
            top = vias[-1] + V + tech.M1_ENC_VIA_END
            box(tech.MET1, centre - STRIP // 2, strip_bottom, centre + STRIP - STRIP // 2, top)
            for y in vias:
                box(tech.VIA1, centre - V // 2, y, centre + V - V // 2, y + V)
            strips.setdefault(net, []).append(centre)

        # met2 tracks across the row
        reach = V // 2 + tech.M2_ENC_VIA_END
        left = min(min(xs) for xs in strips.values()) - reach
        right = max(max(xs) for xs in strips.values()) + reach
        for net, y in track_y.items():
            extent = (left, y - heights[net] // 2, right, y + heights[net] - heights[net] // 2)
            box(tech.MET2, *extent)
            self.track_boxes[net] = extent

        # gates and their tracks below the row
        spacing = max(tech.PCON_DIFF_SPACE, tech.LI_SPACE - li_bottom,
                      tech.M1_SPACE + tech.M1_ENC_MCON_END - strip_bottom)
        gate_top = {net: -spacing - k * GATE_PITCH for k, net in enumerate(self.gate_tracks)}
        gate_xs = {}
        for index, finger in enumerate(self.fingers):
            x, l = self.gate_x(index), self.lengths[index]
            top = gate_top[finger.gate]
            box(tech.POLY, x, top - C - tech.POLY_ENC_LICON_END, x + l, w + tech.POLY_EXT_DIFF)
            for offset in spread(l, C, tech.LICON_SPACE, tech.POLY_ENC_LICON):
                box(tech.LICON, x + offset, top - C, x + offset + C, top)
            for offset in spread(l, M, tech.MCON_SPACE, tech.POLY_ENC_LICON):
                box(tech.MCON, x + offset, top - M, x + offset + M, top)
            gate_xs.setdefault(finger.gate, []).append((x, l))
        npc_left = npc_bottom = npc_right = None
        for net, gates in gate_xs.items():
            top = gate_top[net]
            first = min(x + spread(l, C, tech.LICON_SPACE, tech.POLY_ENC_LICON)[0] for x, l in gates)
            last = max(x + spread(l, C, tech.LICON_SPACE, tech.POLY_ENC_LICON)[-1] for x, l in gates) + C
            start, end = first - tech.LI_ENC_LICON_END, last + tech.LI_ENC_LICON_END
            if end - start < AREA_LENGTH:
                grow = (AREA_LENGTH - (end - start) + 1) // 2
                start, end = start - grow, end + grow
            box(tech.LI1, start, top - C, end, top)
            metal = (start, top - C - tech.M1_ENC_MCON_END, end, top + tech.M1_ENC_MCON_END)
            box(tech.MET1, *metal)
            self.gate_boxes[net] = metal
            npc_left = first if npc_left is None else min(npc_left, first)
            npc_right = last if npc_right is None else max(npc_right, last)
            npc_bottom = top - C if npc_bottom is None else min(npc_bottom, top - C)
        top0 = max(gate_top.values())
        box(tech.NPC, npc_left - tech.NPC_ENC_PCON, npc_bottom - tech.NPC_ENC_PCON,
            npc_right + tech.NPC_ENC_PCON, top0 + tech.NPC_ENC_PCON)

        # devices
        for name, nets in self.devices.items():
            used = [i for i, finger in enumerate(self.fingers) if finger.device == name]
            if not used:
                continue
            l = self.lengths[used[0]]
            xs = [self.gate_x(i) + l // 2 for i in used]
            cell.devices.append(Device(
                name=name, type=self.type, w=w, l=l, fingers=len(xs), finger_x=xs,
                finger_y=[w // 2] * len(xs),
                drain=nets["drain"], gate=nets["gate"], source=nets["source"],
                body=nets["body"], dummy=nets.get("dummy", False)))
        return self
