"""One cell per name and layout, so that a generator called twice with the same parameters draws once."""

import functools

_made = {}


def cached(generator):
    @functools.wraps(generator)
    def wrapper(*args, layout=None, **kwargs):
        owner = layout
        if owner is None and args and hasattr(args[0], "layout"):
            owner = args[0].layout
        if owner is None and args and isinstance(args[0], list) and args[0]:
            owner = args[0][0].layout
        if owner is None:
            return generator(*args, layout=None, **kwargs)
        key = (id(owner), generator.__name__, repr(args), repr(sorted(kwargs.items())))
        if key not in _made:
            _made[key] = (owner, generator(*args, layout=owner, **kwargs))
        return _made[key][1]
    return wrapper
