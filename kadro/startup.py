from kadro.errors import MeasureError


def slowest_start(times):
    if not times:
        raise MeasureError("no start-up case was given")
    for name, value in times.items():
        if value < 0:
            raise MeasureError(f"the start-up time of {name} is {value:g} us, before its own event")
    name = max(times, key=times.get)
    return name, times[name]
