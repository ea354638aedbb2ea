def draw(canvas, sizes):
    canvas.rail_ports(0)
    return None
