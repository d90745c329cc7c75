# ----------------------------------------------------------------------------
# sources.py : imports and keywords of a source file
# ----------------------------------------------------------------------------
import ast


def imported(path):
    """Every module a source file names in an import, at any depth."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
            found.update(f"{node.module}.{alias.name}"
                         for alias in node.names)
    return found


def keywords(path):
    """Every keyword argument name a source file passes in a call."""
    return {node.arg for node in ast.walk(ast.parse(path.read_text()))
            if isinstance(node, ast.keyword) and node.arg}


# ---- import graph ----------------------------------------------------------
def module_name(path, root):
    """Dotted name of a source file below the folder that holds the
    package, such as atvorn.study.supply."""
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def import_graph(package):
    """Every module of the package and the modules of the same package
    that it imports, at any depth of its source."""
    root = package.parent
    modules = {module_name(path, root): path
               for path in sorted(package.rglob("*.py"))}
    return {name: sorted(other for other in imported(path)
                         if other in modules and other != name)
            for name, path in modules.items()}


def cycle(graph):
    """One cycle of the graph as a list of nodes that ends where it
    starts, or None."""
    state, trail = {}, []

    def visit(node):
        state[node] = "open"
        trail.append(node)
        for other in graph.get(node, ()):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[node] = "done"
        trail.pop()
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None
