"""Manifests of placed instances"""


def _nets_of(manifest: dict) -> set:
    nets = set(manifest.get("ports", [])) | set(manifest.get("internal", []))
    for device in manifest.get("devices", {}).values():
        nets |= set(device["terminals"].values())
    for ring in manifest.get("rings", []):
        nets.add(ring["net"])
    return nets


def union(name: str, ports: list, placed: list, devices: dict | None = None, internal=()) -> dict:
    """Union of (manifest, prefix, {instance net: parent net}) items, with devices already in parent nets."""
    merged = {"cell": name, "ports": list(ports), "internal": list(internal), "devices": {}, "groups": [],
              "rings": []}
    grids = set()

    def add_device(device_name, device):
        if device_name in merged["devices"]:
            raise ValueError(f"{name}: device {device_name} is placed twice")
        merged["devices"][device_name] = device

    def add_internal(net):
        if net not in merged["internal"]:
            merged["internal"].append(net)

    for manifest, prefix, nets in placed:
        if "grid_um" in manifest:
            grids.add(manifest["grid_um"])
        own = set(manifest.get("internal", []))
        known = _nets_of(manifest)

        # refuse a map that names a net the instance lacks or hides
        for net in nets:
            if net not in known:
                raise ValueError(f"{name}: instance {prefix} of {manifest['cell']} has no net {net}")
            if net in own:
                raise ValueError(f"{name}: net {net} is internal to {manifest['cell']}, so instance {prefix} "
                                 "cannot connect it")

        def rename(net):
            if net in nets:
                return nets[net]
            add_internal(prefix + net)
            return prefix + net

        # copy devices, groups and rings under the prefix
        for device_name, device in manifest["devices"].items():
            copy = dict(device)
            copy["terminals"] = {terminal: rename(net) for terminal, net in device["terminals"].items()}
            if "group" in device:
                copy["group"] = prefix + device["group"]
            add_device(prefix + device_name, copy)
        for group in manifest.get("groups", []):
            merged["groups"].append({**group, "name": prefix + group["name"],
                                     "devices": [prefix + device for device in group["devices"]]})
        for ring in manifest.get("rings", []):
            merged["rings"].append({**ring, "name": prefix + ring.get("name", "ring"), "net": rename(ring["net"]),
                                    "encloses": [prefix + device for device in ring["encloses"]]})
        for net in manifest.get("internal", []):
            add_internal(prefix + net)

    for device_name, device in (devices or {}).items():
        add_device(device_name, device)

    if len(grids) > 1:
        listed = ", ".join(map(str, sorted(grids)))
        raise ValueError(f"{name}: instances are drawn on different grids ({listed} um)")
    if grids:
        merged["grid_um"] = grids.pop()
    return merged
