"""Strict xfail cases of the test files and the signoff/pending rows that must name them."""

import ast
import re
from pathlib import Path

from apcorner.errors import ApcornerError

ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def pending_keys(path):
    """Keys of the pending list; a line without a key and a reason fails."""
    path = Path(path)
    if not path.is_file():
        raise ApcornerError(f"pending list missing: {path}")
    keys = []
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise ApcornerError(f"{path}:{number}: not a key and a reason: {line!r}")
        keys.append(match.group(1))
    return keys


def xfail_attribute(node):
    """The .xfail attribute of a mark, called or bare, else None."""
    target = node.func if isinstance(node, ast.Call) else node
    return target if isinstance(target, ast.Attribute) and target.attr == "xfail" else None


def strict(node):
    return isinstance(node, ast.Call) and any(
        keyword.arg == "strict" and isinstance(keyword.value, ast.Constant) and keyword.value.value is True
        for keyword in node.keywords)


def param_name(function, call):
    for keyword in call.keywords:
        if keyword.arg == "id" and isinstance(keyword.value, ast.Constant):
            return f"{function}[{keyword.value.value}]"
    return function


def xfail_cases(path):
    """(test name, strict) for every xfail mark of one test file.

    An xfail anywhere but in a test's decorators (a mark kept in a variable, or
    pytest.xfail called in a test's body) fails, because no row could name it.
    """
    tree = ast.parse(Path(path).read_text(encoding="utf-8"), filename=str(path))
    found = []
    seen = set()
    tests = [node for node in ast.walk(tree)
             if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name.startswith("test")]
    for function in tests:
        for decorator in function.decorator_list:
            # marks of single parameter sets first, so that they carry the set's id
            for call in ast.walk(decorator):
                if not (isinstance(call, ast.Call) and isinstance(call.func, ast.Attribute) and call.func.attr == "param"):
                    continue
                for keyword in (keyword for keyword in call.keywords if keyword.arg == "marks"):
                    for mark in ast.walk(keyword.value):
                        attribute = xfail_attribute(mark)
                        if attribute is not None and id(attribute) not in seen:
                            found.append((param_name(function.name, call), strict(mark)))
                            seen.add(id(attribute))
            for mark in ast.walk(decorator):
                attribute = xfail_attribute(mark)
                if attribute is not None and id(attribute) not in seen:
                    found.append((function.name, strict(mark)))
                    seen.add(id(attribute))
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and node.attr == "xfail" and id(node) not in seen:
            raise ApcornerError(f"{path}:{node.lineno}: an xfail outside a test's decorators cannot be listed")
    return found


def unlisted(test_files, pending):
    """Messages for every xfail that is not strict or has no own:test row; empty when all are listed."""
    keys = set(pending_keys(pending))
    problems = []
    for path in test_files:
        for name, is_strict in xfail_cases(path):
            function = name.split("[", 1)[0]
            if not is_strict:
                problems.append(f"{Path(path).name}::{name} is an xfail that is not strict")
            if f"own:test:{name}" not in keys and f"own:test:{function}" not in keys:
                problems.append(f"{Path(path).name}::{name} has no row own:test:{function} in {Path(pending).name}")
    return problems
