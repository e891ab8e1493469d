def worst_by_class(items, arc_class, figure):
    """The item of each arc class with the largest figure, the first of equal ones kept, in first-seen order."""
    worst = {}
    for item in items:
        name = arc_class(item)
        if name not in worst or figure(item) > figure(worst[name]):
            worst[name] = item
    return worst
