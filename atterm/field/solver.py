# ------------------------------------------------------------------------------
# solver.py           Capacitance per unit length by flux and energy
# ------------------------------------------------------------------------------
import numpy as np

from .mesh import MeshError, build, on_conductor, on_outer

EPS0 = 8.8541878128e-12         # F/m


class FieldError(RuntimeError):
    pass


def _permittivity(geometry, centroids):
    eps = np.ones(len(centroids))
    for low, high, eps_r in geometry.layers:
        if eps_r <= 0:
            raise FieldError(f"layer {low} to {high}: eps_r {eps_r} must be positive")
        eps[(centroids[:, 1] > low) & (centroids[:, 1] < high)] = eps_r
    return EPS0 * eps


def ports(geometry):
    """Names of the ports: the conductors that are ports, then the outer
    boundary where it is a conductor."""
    names = [conductor.name for conductor in geometry.conductors if conductor.port]
    if geometry.boundary == "conductor" and geometry.outer != "rectangle":
        names.append(geometry.outer_name)
    return names


def solve(geometry, size):
    """C per unit length (F/m) by the flux form (Equation 7, the charge on
    each conductor as the residual of the assembled system on its nodes) and
    by the energy form (Equation 8), with the mesh that gave them."""
    from scipy.sparse.linalg import splu
    from skfem import Basis, BilinearForm, ElementTriP0, ElementTriP2, FacetBasis, MeshTri, asm
    from skfem.helpers import dot, grad

    points, triangles = build(geometry, size)
    mesh = MeshTri(points.T.copy(), triangles.T.copy())
    basis = Basis(mesh, ElementTriP2())
    cells = basis.with_element(ElementTriP0())
    eps = _permittivity(geometry, points[triangles].mean(axis=1))

    @BilinearForm
    def laplace(u, v, w):
        return w["eps"] * dot(grad(u), grad(v))

    stiffness = asm(laplace, basis, eps=cells.interpolate(eps))

    # boundary facets by the surfaces that their two end points lie on
    facets = mesh.boundary_facets()
    ends = mesh.facets[:, facets]
    surfaces = {}
    for conductor in geometry.conductors:
        on = on_conductor(geometry, conductor, points)
        surfaces[conductor.name] = facets[on[ends[0]] & on[ends[1]]]
    outer = on_outer(geometry, points)
    outer_facets = facets[outer[ends[0]] & outer[ends[1]]]
    if geometry.boundary == "conductor" and geometry.outer != "rectangle":
        surfaces[geometry.outer_name] = outer_facets
    for name, found in surfaces.items():
        if len(found) == 0:
            raise FieldError(f"no boundary facet lies on conductor {name}")

    system = stiffness
    if geometry.boundary == "open":
        # the reference's first-order absorbing condition on a circle of radius R
        rim = FacetBasis(mesh, ElementTriP2(), facets=outer_facets)
        radius = geometry.radius
        outer_eps = float(np.max(eps))

        @BilinearForm
        def absorbing(u, v, w):
            return outer_eps / radius * u * v

        system = stiffness + asm(absorbing, rim)

    dofs = {name: basis.get_dofs(facets=found).all() for name, found in surfaces.items()}
    fixed = np.unique(np.concatenate(list(dofs.values())))
    names = ports(geometry)

    # every excitation holds the same nodes, so one factorization serves them all
    free = np.setdiff1d(np.arange(basis.N), fixed)
    system = system.tocsr()
    factor = splu(system[free][:, free].tocsc())
    coupled = system[free][:, fixed]
    solutions = []
    for name in names:
        potential = np.zeros(basis.N)
        potential[dofs[name]] = 1.0
        potential[free] = factor.solve(-(coupled @ potential[fixed]))
        solutions.append(potential)

    count = len(names)
    flux, energy = np.zeros((count, count)), np.zeros((count, count))
    for j, potential in enumerate(solutions):
        residual = system @ potential
        for i, name in enumerate(names):
            flux[i, j] = residual[dofs[name]].sum()
            energy[i, j] = solutions[i] @ (stiffness @ potential)
    if not (np.all(np.isfinite(flux)) and np.all(np.isfinite(energy))):
        raise FieldError("the solve gave a value that is not a number")
    return {"ports": names, "flux": flux, "energy": energy,
            "nodes": len(points), "elements": len(triangles), "dofs": basis.N}


__all__ = ["EPS0", "FieldError", "MeshError", "ports", "solve"]
