import os

import make_cases

CASES = os.path.dirname(os.path.abspath(make_cases.__file__))


def committed():
    found = {}
    for folder, _, names in os.walk(CASES):
        for name in names:
            if name.endswith((".txt", ".log")):
                path = os.path.join(folder, name)
                with open(path, encoding="ascii") as handle:
                    found[os.path.relpath(path, CASES)] = handle.read()
    return found


def test_generator_reproduces_committed_files():
    generated = make_cases.cases()
    files = committed()
    assert sorted(files) == sorted(generated)
    for name, text in generated.items():
        assert files[name] == text, f"{name} differs from its generator's output"


def test_every_case_says_it_was_generated():
    for name, text in committed().items():
        assert text.startswith(make_cases.MARK + "\n"), name
