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
