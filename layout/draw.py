"""Drawing steps that the layout scripts share.

The kit's PCells through KLayout, one at a time; rectangles by coordinates; a row of
MOS fingers with its gate buses above and its diffusion buses below; a channel of
metal3 tracks that the buses run to; a substrate tie ring. A script sets its device
table and places everything else itself.
"""

import atexit
import os
import shutil
import sys
import tempfile

import gdstk

ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
PIN_TEXT = 25
PITCH = 0.6
ROW_GAP = 1.5


def kit():
    """KLayout with the kit's PCell library loaded, once a process."""
    import pya
    if "sg13g2_pycell_lib" not in sys.modules:
        root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
        sys.path += [root, root + "/pycell4klayout-api/source/python"]

        # the kit's PCell library writes each preprocessed module into the temp folder under a
        # fixed name and deletes it after loading, so two layout scripts at once would race there.
        # each script takes a folder of its own, which also holds its PCells before they are read
        tempfile.tempdir = tempfile.mkdtemp(prefix="pcells_")
        atexit.register(shutil.rmtree, tempfile.tempdir, True)
        import sg13g2_pycell_lib  # noqa: F401
    return pya


class Drawing:
    """One top cell. devices: name -> (model, drain, gate, source, bulk, w um, l um, fingers)."""

    def __init__(self, name, devices, ports):
        self.name = name
        self.devices = devices
        self.ports = ports
        self.library = gdstk.Library("fillspill_adc")
        self.top = self.library.new_cell(name)
        self.pcells = {}
        self.connections = {}
        self.buses = {}

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                               layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, cell=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def pcell(self, kind, params):
        # one kit PCell at a time, through KLayout, into its own small GDS
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
        if name not in self.pcells:
            pya = kit()
            layout = pya.Layout()
            layout.dbu = 0.001
            device = layout.create_cell(kind, "SG13_dev", params)
            flat = layout.create_cell(name)
            flat.copy_tree(device)
            options = pya.SaveLayoutOptions()
            options.add_cell(flat.cell_index())
            os.makedirs("build/pcells", exist_ok=True)
            path = os.path.join(tempfile.tempdir, f"{name}.gds")
            layout.write(path, options)
            cell = [c for c in gdstk.read_gds(path).cells if c.name == name][0]
            shutil.copyfile(path, f"build/pcells/{name}.gds")
            # the PCell's pin shapes and texts would name nets in the flat extraction
            cell.filter([(layer, 2) for layer in range(256)] + [(63, 0)], True)
            cell.remove(*cell.labels)
            self.library.add(cell)
            self.pcells[name] = cell
        return self.pcells[name]

    def mos(self, kind, w, l):
        return self.pcell("nmosHV" if kind == "n" else "pmosHV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})

    def interleave(self, a, b):
        # ABBA about a common centroid
        assert self.devices[a][7] == self.devices[b][7]
        return [a if i % 4 in (0, 3) else b for i in range(2 * self.devices[a][7])]

    def fingers(self, name):
        return [name] * self.devices[name][7]

    def finger_size(self, name):
        w, l, count = self.devices[name][5:8]
        return w / count, l

    def connect(self, net, y, layer):
        self.connections.setdefault(net, []).append((y, layer))

    def bus(self, net, y, xs):
        # horizontal metal2 bus, later extended to its track
        self.buses[(net, y)] = [min(xs) - 0.15, max(xs) + 0.15]
        for x in xs:
            self.square(V1, x, y, 0.19)
        self.connect(net, y, M2)

    def diffusion_nets(self, sequence):
        return list(dict.fromkeys(n for u in sequence if u != "gap" for n in (self.devices[u][3], self.devices[u][1])))

    def row(self, sequence, y0, x_left, first=()):
        """One row of fingers from x_left, its gate bottoms at y0, the diffusion buses of the nets
        in first nearest the devices; returns its bottom and top."""
        units = [u for u in sequence if u != "gap"]
        x = x_left
        w_max = max(self.finger_size(u)[0] for u in units)
        gate_nets = list(dict.fromkeys(self.devices[u][2] for u in units))
        diffusion_nets = self.diffusion_nets(sequence)
        diffusion_nets = list(first) + [net for net in diffusion_nets if net not in first]
        gate_y = {net: y0 + w_max + 0.9 + PITCH * k for k, net in enumerate(gate_nets)}
        diffusion_y = {net: y0 - 0.9 - PITCH * k for k, net in enumerate(diffusion_nets)}
        gate_x, diffusion_x, groups = {}, {}, []

        for unit in sequence:
            if unit == "gap":
                x += 3.4
                groups.append(None)
                continue
            kind, drain, gate, source, bulk = self.devices[unit][:5]
            w, l = self.finger_size(unit)
            self.top.add(gdstk.Reference(self.mos(kind, w, l), (x, y0)))
            if not groups or groups[-1] is None or groups[-1][0] != (kind, bulk):
                groups.append([(kind, bulk), x, x])
            groups[-1][2] = x + l + 0.68

            # gate contact above the finger
            xg = x + 0.34 + l / 2
            self.rect(POLY, xg - l / 2, y0 + w, xg + l / 2, y0 + w + 0.53)
            self.square(CONT, xg, y0 + w + 0.38, 0.16)
            self.rect(M1, xg - 0.13, y0 + w + 0.25, xg + 0.13, gate_y[gate] + 0.15)
            gate_x.setdefault(gate, []).append(xg)

            # source and drain strips down to their buses
            for net, xs in ((source, x + 0.15), (drain, x + l + 0.53)):
                self.rect(M1, xs - 0.13, y0 + min(0.1, w / 2), xs + 0.13, diffusion_y[net] - 0.15)
                diffusion_x.setdefault(net, []).append(xs)
            x += l + 0.68 + 0.6

        # wells, thick oxide and taps, one set for each group; each tap joins its bulk's bus
        tap_top = min(diffusion_y.values()) - 0.15 - 0.7
        for group in filter(None, groups):
            (kind, bulk), x0, x1 = group
            self.rect(TGO, x0 - 0.8, y0 - 0.8, x1 + 0.8, y0 + w_max + 0.8)
            self.rect(ACTIV, x0, tap_top - 0.46, x1, tap_top)
            self.rect(M1, x0 - 0.45, tap_top - 0.41, x1, tap_top - 0.05)
            self.rect(M1, x0 - 0.45, tap_top - 0.41, x0 - 0.19, diffusion_y[bulk] + 0.15)
            diffusion_x[bulk].append(x0 - 0.32)
            for k in range(int((x1 - x0 - 0.46) / 0.5) + 1):
                self.square(CONT, x0 + 0.23 + 0.5 * k, tap_top - 0.23, 0.16)
            if kind == "p":
                self.rect(NWELL, x0 - 1.0, tap_top - 1.0, x1 + 1.0, y0 + w_max + 1.0)
                self.rect(PSD, x0 - 0.18, y0 - 0.4, x1 + 0.18, y0 + w_max + 0.4)
            else:
                self.rect(PSD, x0 - 0.18, tap_top - 0.64, x1 + 0.18, tap_top + 0.18)

        for net, xs in gate_x.items():
            self.bus(net, gate_y[net], xs)
        for net, xs in diffusion_x.items():
            self.bus(net, diffusion_y[net], xs)
        return tap_top - 1.0, max(gate_y.values()) + 0.15

    def rows(self, sequences, floor=0.0, x_left=0.0):
        """Rows stacked bottom up; returns the top of the last."""
        for sequence in sequences:
            depth = 0.9 + PITCH * (len(self.diffusion_nets(sequence)) - 1) + 0.15 + 0.7 + 1.0
            _, ceiling = self.row(sequence, floor + depth, x_left)
            floor = ceiling + ROW_GAP
        return floor

    def channel(self, first_x, first=()):
        """Vertical metal3 tracks leftwards from first_x, the nets in first nearest; ports labelled."""
        tracks = {net: first_x - 0.7 * k for k, net in enumerate(first)}
        for net in sorted(self.connections,
                          key=lambda n: (n not in self.ports, self.ports.index(n) if n in self.ports else n)):
            if net not in tracks and (len(self.connections[net]) > 1 or net in self.ports):
                tracks[net] = first_x - 0.7 * len(tracks)
        for net, x in tracks.items():
            ys = [y for y, _ in self.connections[net]]
            low, high = min(ys), max(ys) + (1.5 if len(ys) < 2 else 0)
            self.rect(M3, x - 0.15, low - 0.15, x + 0.15, high + 0.15)
            for y, layer in self.connections[net]:
                if layer == M4:
                    self.square(V3, x, y, 0.19)
                else:
                    self.square(V2, x, y, 0.19)
                if layer == M1:
                    self.square(V1, x, y, 0.19)
                    self.square(M2, x, y, 0.4)
            if net in self.ports:
                self.top.add(gdstk.Label(net, (x, high), layer=M3[0], texttype=PIN_TEXT))
        for (net, y), (x0, x1) in self.buses.items():
            if net in tracks:
                x0, x1 = min(x0, tracks[net] - 0.15), max(x1, tracks[net] + 0.15)
            self.rect(M2, x0, y - 0.15, x1, y + 0.15)
        return tracks

    def ring(self, x0, y0, x1, y1):
        """Substrate tie ring, 0.5 um wide, on metal1."""
        for a0, b0, a1, b1 in ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
                               (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)):
            self.rect(ACTIV, a0, b0, a1, b1)
            self.rect(PSD, a0 - 0.18, b0 - 0.18, a1 + 0.18, b1 + 0.18)
            self.rect(M1, a0 + 0.05, b0 + 0.05, a1 - 0.05, b1 - 0.05)
            along = a1 - a0 > b1 - b0
            length = (a1 - a0 if along else b1 - b0) - 1.2
            for k in range(int(length / 0.5) + 1):
                offset = 0.6 + 0.5 * k
                self.square(CONT, a0 + offset if along else a0 + 0.25, b0 + 0.25 if along else b0 + offset, 0.16)

    def write(self):
        os.makedirs("build/gds", exist_ok=True)
        self.library.write_gds(f"build/gds/{self.name}.gds")
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"{self.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2", file=sys.stderr)
