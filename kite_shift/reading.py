import tomllib


def read_toml(path, what, error):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML ({problem})") from None
