# ------------------------------------------------------------------------------
# mesh.py             Cross-section meshes of circles, plates and layers
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np


CORNER_SHARE = 0.25             # element size at a rectangle's corner, of the size on its sides
CORNER_REACH = 4.0              # distance over which it grows back, in sizes on the sides


class MeshError(ValueError):
    pass


@dataclass
class Conductor:
    name: str
    kind: str                       # circle, annulus, plane, plate, rect
    center: tuple = (0.0, 0.0)
    radius: float = 0.0             # circle; inner radius of an annulus
    outer_radius: float = 0.0       # annulus
    level: float = 0.0              # plane or plate: its y
    port: bool = True               # a conductor that is no port stays at 0 V
    width: float = 0.0              # rect, about its centre
    height: float = 0.0             # rect


@dataclass
class Geometry:
    outer: str                      # circle, halfdisk (above the plane y = 0), rectangle
    boundary: str                   # conductor, open, mirror
    radius: float = 0.0             # circle and halfdisk
    center: tuple = (0.0, 0.0)
    width: float = 0.0              # rectangle from x = 0
    height: float = 0.0             # rectangle from y = 0
    conductors: list = field(default_factory=list)
    layers: list = field(default_factory=list)     # (y_low, y_high, eps_r)
    outer_name: str = "outer"


# ------------------------------------------------------------------------------
# Checks of the geometry
# ------------------------------------------------------------------------------
def _reach(conductor):
    if conductor.kind == "rect":
        return math.hypot(conductor.width, conductor.height) / 2
    return conductor.outer_radius if conductor.kind == "annulus" else conductor.radius


def _feature(conductor):
    """The length that the element size at a conductor is a share of."""
    if conductor.kind == "rect":
        return min(conductor.width, conductor.height)
    return conductor.radius


def _corners(conductor):
    x, y = conductor.center
    half_x, half_y = conductor.width / 2, conductor.height / 2
    return [(x - half_x, y - half_y), (x + half_x, y - half_y),
            (x + half_x, y + half_y), (x - half_x, y + half_y)]


def check(geometry):
    """Refuse conductors that touch one another or the outer edge."""
    if geometry.outer not in ("circle", "halfdisk", "rectangle"):
        raise MeshError(f"outer boundary {geometry.outer} is not circle, halfdisk or rectangle")
    if geometry.boundary not in ("conductor", "open", "mirror"):
        raise MeshError(f"boundary {geometry.boundary} is not conductor, open or mirror")
    round_ones = [c for c in geometry.conductors if c.kind in ("circle", "annulus")]
    for number, first in enumerate(round_ones):
        if first.radius <= 0 or (first.kind == "annulus" and first.outer_radius <= first.radius):
            raise MeshError(f"conductor {first.name}: radii must be positive and ordered")
        if geometry.outer in ("circle", "halfdisk"):
            offset = math.hypot(first.center[0] - geometry.center[0],
                                first.center[1] - geometry.center[1])
            if offset + _reach(first) >= geometry.radius:
                raise MeshError(f"conductor {first.name} touches the outer boundary")
        if geometry.outer == "halfdisk" and first.center[1] - _reach(first) <= 0:
            raise MeshError(f"conductor {first.name} touches the ground plane")
        for second in round_ones[number + 1:]:
            gap = math.hypot(first.center[0] - second.center[0],
                             first.center[1] - second.center[1])
            nested = ((first.kind == "annulus" and gap + _reach(second) < first.radius)
                      or (second.kind == "annulus" and gap + _reach(first) < second.radius))
            if not nested and gap <= _reach(first) + _reach(second):
                raise MeshError(f"conductors {first.name} and {second.name} touch")
    rects = [c for c in geometry.conductors if c.kind == "rect"]
    for number, first in enumerate(rects):
        if first.width <= 0 or first.height <= 0:
            raise MeshError(f"conductor {first.name}: width and height must be positive")
        corners = np.array(_corners(first))
        if geometry.outer in ("circle", "halfdisk") and np.any(
                np.hypot(corners[:, 0] - geometry.center[0],
                         corners[:, 1] - geometry.center[1]) >= geometry.radius):
            raise MeshError(f"conductor {first.name} touches the outer boundary")
        if geometry.outer == "halfdisk" and corners[:, 1].min() <= 0:
            raise MeshError(f"conductor {first.name} touches the ground plane")
        for second in rects[number + 1:]:
            apart_x = abs(first.center[0] - second.center[0]) - (first.width + second.width) / 2
            apart_y = abs(first.center[1] - second.center[1]) - (first.height + second.height) / 2
            if apart_x <= 0 and apart_y <= 0:
                raise MeshError(f"conductors {first.name} and {second.name} touch")


# ------------------------------------------------------------------------------
# Mesh by gmsh
# ------------------------------------------------------------------------------
def build(geometry, size):
    """Points and triangles of the dielectric. size is the element size at a
    round conductor as a share of its radius, or at a plate as a share of the
    gap; elements grow away from the conductors to the outer edge."""
    import gmsh

    check(geometry)
    if not 0 < size <= 1:
        raise MeshError(f"element size {size} must lie in (0, 1]")
    gmsh.initialize(["-nt", "1"], readConfigFiles=False)
    try:
        gmsh.option.setNumber("General.Terminal", 0)
        gmsh.option.setNumber("General.NumThreads", 1)
        gmsh.option.setNumber("Mesh.RandomSeed", 1)
        gmsh.model.add("section")
        occ = gmsh.model.occ
        domain, small, large = _domain(occ, geometry, size)
        holes = []
        for conductor in geometry.conductors:
            if conductor.kind == "circle":
                holes.append((2, occ.addDisk(*conductor.center, 0, conductor.radius,
                                             conductor.radius)))
            elif conductor.kind == "annulus":
                ring = occ.addDisk(*conductor.center, 0, conductor.outer_radius,
                                   conductor.outer_radius)
                core = occ.addDisk(*conductor.center, 0, conductor.radius, conductor.radius)
                holes += occ.cut([(2, ring)], [(2, core)])[0]
            elif conductor.kind == "rect":
                low_x, low_y = _corners(conductor)[0]
                holes.append((2, occ.addRectangle(low_x, low_y, 0, conductor.width,
                                                  conductor.height)))
        if holes:
            domain = occ.cut(domain, holes)[0]
        cuts = [(2, occ.addRectangle(-1e3 * large, low, 0, 2e3 * large, high - low))
                for low, high, _ in geometry.layers
                if 0 < low or high < (geometry.height or math.inf)]
        if cuts:
            domain = occ.fragment(domain, cuts)[0]
            domain = [entity for entity in domain if _in_domain(occ, geometry, entity)]
            occ.remove([entity for entity in occ.getEntities(2) if entity not in domain],
                       recursive=True)
        occ.synchronize()

        curves = [tag for _, tag in gmsh.model.getBoundary(domain, oriented=False)]
        field = gmsh.model.mesh.field
        distance = field.add("Distance")
        field.setNumbers(distance, "CurvesList", [
            tag for tag in curves if _near_conductor(occ, geometry, tag)])
        field.setNumber(distance, "Sampling", 400)
        ramp = field.add("Threshold")
        field.setNumber(ramp, "InField", distance)
        field.setNumber(ramp, "SizeMin", small)
        field.setNumber(ramp, "SizeMax", large)
        field.setNumber(ramp, "DistMin", 0.0)
        field.setNumber(ramp, "DistMax", 8 * large)
        background = ramp

        # the field is singular at the corners of a rectangle, so they are refined further
        corners = [tag for _, tag in occ.getEntities(0)
                   if _at_corner(geometry, gmsh.model.getValue(0, tag, []))]
        if corners:
            near = field.add("Distance")
            field.setNumbers(near, "PointsList", corners)
            sharp = field.add("Threshold")
            field.setNumber(sharp, "InField", near)
            field.setNumber(sharp, "SizeMin", CORNER_SHARE * small)
            field.setNumber(sharp, "SizeMax", small)
            field.setNumber(sharp, "DistMin", 0.0)
            field.setNumber(sharp, "DistMax", CORNER_REACH * small)
            field.setNumber(sharp, "StopAtDistMax", 1)
            background = field.add("Min")
            field.setNumbers(background, "FieldsList", [ramp, sharp])
        field.setAsBackgroundMesh(background)
        gmsh.option.setNumber("Mesh.MeshSizeExtendFromBoundary", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromPoints", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromCurvature", 0)
        gmsh.option.setNumber("Mesh.Algorithm", 6)
        gmsh.model.mesh.generate(2)

        tags, coords, _ = gmsh.model.mesh.getNodes()
        points = coords.reshape(-1, 3)[:, :2]
        index = {tag: number for number, tag in enumerate(tags)}
        types, _, nodes = gmsh.model.mesh.getElements(2)
        if list(types) != [2]:
            raise MeshError(f"gmsh gave element types {list(types)}, triangles wanted")
        triangles = np.array([index[tag] for tag in nodes[0]]).reshape(-1, 3)
    finally:
        gmsh.finalize()
    used = np.unique(triangles)
    renumber = -np.ones(len(points), dtype=int)
    renumber[used] = np.arange(len(used))
    return points[used], renumber[triangles]


def _domain(occ, geometry, size):
    """The outer region, and the smallest and largest element size."""
    if geometry.outer == "rectangle":
        gap = geometry.height
        return [(2, occ.addRectangle(0, 0, 0, geometry.width, geometry.height))], \
            size * gap, size * gap
    features = [_feature(c) for c in geometry.conductors
                if c.kind in ("circle", "annulus", "rect")]
    small = size * min(features)
    large = max(small, 2 * math.pi * geometry.radius / 96)
    disk = occ.addDisk(*geometry.center, 0, geometry.radius, geometry.radius)
    if geometry.outer == "circle":
        return [(2, disk)], small, large
    below = occ.addRectangle(-2 * geometry.radius, -2 * geometry.radius, 0,
                             4 * geometry.radius, 2 * geometry.radius)
    return occ.cut([(2, disk)], [(2, below)])[0], small, large


def _at_corner(geometry, point):
    reach = 1e-7 * scale(geometry)
    return any(math.hypot(point[0] - x, point[1] - y) < reach
               for conductor in geometry.conductors if conductor.kind == "rect"
               for x, y in _corners(conductor))


def _in_domain(occ, geometry, entity):
    x, y, _ = occ.getCenterOfMass(*entity)
    return bool(inside(geometry, np.array([[x, y]]))[0])


def _near_conductor(occ, geometry, curve):
    x, y, _ = occ.getCenterOfMass(1, curve)
    length = occ.getMass(1, curve)
    if geometry.boundary == "conductor" and geometry.outer == "circle" and (
            math.hypot(x - geometry.center[0], y - geometry.center[1]) < 1e-6 * geometry.radius
            and abs(length - 2 * math.pi * geometry.radius) < 1e-6 * geometry.radius):
        return True
    for conductor in geometry.conductors:
        if conductor.kind in ("circle", "annulus"):
            for radius in {conductor.radius, _reach(conductor)}:
                if (math.hypot(x - conductor.center[0], y - conductor.center[1])
                        < 1e-6 * radius and abs(length - 2 * math.pi * radius) < 1e-6 * radius):
                    return True
        elif conductor.kind == "rect" and _on_rect(conductor, np.array([[x, y]]),
                                                    1e-7 * scale(geometry))[0]:
            return True
    # a plane or plate is not refined along its whole length, the round and
    # rectangular conductors set the size near it
    return False


# ------------------------------------------------------------------------------
# Points against the geometry
# ------------------------------------------------------------------------------
def _distance(points, conductor):
    return np.hypot(points[:, 0] - conductor.center[0], points[:, 1] - conductor.center[1])


def _on_rect(conductor, points, reach):
    offset_x = np.abs(points[:, 0] - conductor.center[0])
    offset_y = np.abs(points[:, 1] - conductor.center[1])
    half_x, half_y = conductor.width / 2, conductor.height / 2
    return (((np.abs(offset_x - half_x) < reach) & (offset_y < half_y + reach))
            | ((np.abs(offset_y - half_y) < reach) & (offset_x < half_x + reach)))


def inside(geometry, points):
    """True where a point lies in the dielectric, outside every conductor."""
    points = np.asarray(points, dtype=float)
    if geometry.outer == "rectangle":
        keep = ((points[:, 0] > 0) & (points[:, 0] < geometry.width)
                & (points[:, 1] > 0) & (points[:, 1] < geometry.height))
    else:
        keep = np.hypot(points[:, 0] - geometry.center[0],
                        points[:, 1] - geometry.center[1]) < geometry.radius
        if geometry.outer == "halfdisk":
            keep &= points[:, 1] > 0
    for conductor in geometry.conductors:
        if conductor.kind == "circle":
            keep &= _distance(points, conductor) > conductor.radius
        elif conductor.kind == "annulus":
            distance = _distance(points, conductor)
            keep &= (distance < conductor.radius) | (distance > conductor.outer_radius)
        elif conductor.kind == "rect":
            keep &= ((np.abs(points[:, 0] - conductor.center[0]) > conductor.width / 2)
                     | (np.abs(points[:, 1] - conductor.center[1]) > conductor.height / 2))
    return keep


def scale(geometry):
    return max(geometry.radius, geometry.height, geometry.width)


def on_conductor(geometry, conductor, points, tolerance=1e-7):
    """Mesh points on the surface of one conductor."""
    points = np.asarray(points)
    reach = tolerance * scale(geometry)
    if conductor.kind == "circle":
        return np.abs(_distance(points, conductor) - conductor.radius) < reach
    if conductor.kind == "annulus":
        distance = _distance(points, conductor)
        return ((np.abs(distance - conductor.radius) < reach)
                | (np.abs(distance - conductor.outer_radius) < reach))
    if conductor.kind in ("plane", "plate"):
        return np.abs(points[:, 1] - conductor.level) < reach
    if conductor.kind == "rect":
        return _on_rect(conductor, points, reach)
    raise MeshError(f"conductor {conductor.name}: unknown kind {conductor.kind}")


def on_outer(geometry, points, tolerance=1e-7):
    points = np.asarray(points)
    if geometry.outer == "rectangle":
        return np.zeros(len(points), dtype=bool)
    distance = np.hypot(points[:, 0] - geometry.center[0], points[:, 1] - geometry.center[1])
    found = np.abs(distance - geometry.radius) < tolerance * geometry.radius
    if geometry.outer == "halfdisk":
        found &= points[:, 1] > tolerance * geometry.radius
    return found
