# PCell wrappers under KLayout

import klayout.db as kdb

from drylay import devices, sizing

layout = kdb.Layout()
sizes = sizing.read(globals()["sizes"])

# every sized device, and the taps; an empty PCell raises DeviceError
cells = []
for device in sizes.values():
    if device.kind == "rppd":
        cells.append((device.name, devices.rppd(layout, device.unit_w, device.unit_l)))
    else:
        cells.append((device.name, devices.mos_unit(layout, device)[0]))
cells.append(("ptap1", devices.ptap(layout, 0.78, 0.78)))
cells.append(("ntap1", devices.ntap(layout, 1.0, 1.0)))

for name, cell in cells:
    box = cell.dbbox()
    print(f"pcell: {name} {cell.name} {box.width():.3f} x {box.height():.3f} um")
