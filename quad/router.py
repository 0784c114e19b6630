"""Grid maze router for the central cells"""

import heapq

# Layers the router may use, with the direction each prefers
LAYERS = ("M2", "M3", "M4")
PREFERRED = {"M2": "v", "M3": "h", "M4": "v"}
STEP, TURN, VIA = 1.0, 0.4, 4.0


class RoutingError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


class Grid:
    """Nodes (layer, i, j) at x = x0 + pitch i, y = y0 + pitch j."""

    def __init__(self, x0, y0, pitch, columns, rows):
        self.x0, self.y0, self.pitch = x0, y0, pitch
        self.columns, self.rows = columns, rows
        self.owner = {}
        self.blocked = set()

    def xy(self, i, j):
        return self.x0 + self.pitch * i, self.y0 + self.pitch * j

    def index(self, x, y):
        i = round((x - self.x0) / self.pitch)
        j = round((y - self.y0) / self.pitch)
        if abs(self.x0 + i * self.pitch - x) > 1e-6 or abs(self.y0 + j * self.pitch - y) > 1e-6:
            raise RoutingError(f"({x:.3f}, {y:.3f}) is off the routing grid")
        return i, j

    def inside(self, i, j):
        return 0 <= i < self.columns and 0 <= j < self.rows

    def block(self, layer, i, j):
        self.blocked.add((layer, i, j))

    def claim(self, node, net):
        """Give a node to a net. A node claimed by two nets is a short in the making."""
        if node in self.blocked:
            raise RoutingError(f"{net} needs blocked node {node}")
        held = self.owner.get(node)
        if held is not None and held != net:
            raise RoutingError(f"node {node} is wanted by {held} and {net}")
        self.owner[node] = net

    def free(self, node, net):
        return node not in self.blocked and self.owner.get(node, net) == net and self.inside(node[1], node[2])

    def block_box(self, layer, x1, y1, x2, y2, halo):
        """Block every node whose via pad would come within `halo` of a box."""
        reach = halo / self.pitch
        i1 = int((x1 - self.x0) / self.pitch - reach) - 1
        i2 = int((x2 - self.x0) / self.pitch + reach) + 2
        j1 = int((y1 - self.y0) / self.pitch - reach) - 1
        j2 = int((y2 - self.y0) / self.pitch + reach) + 2
        for i in range(max(i1, 0), min(i2, self.columns)):
            for j in range(max(j1, 0), min(j2, self.rows)):
                x, y = self.xy(i, j)
                if x1 - halo < x < x2 + halo and y1 - halo < y < y2 + halo:
                    self.blocked.add((layer, i, j))


def neighbours(grid, node):
    layer, i, j = node
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if grid.inside(i + di, j + dj):
            yield (layer, i + di, j + dj), STEP + (TURN if (PREFERRED[layer] == "v") != (di == 0) else 0.0)
    index = LAYERS.index(layer)
    for other in (index - 1, index + 1):
        if 0 <= other < len(LAYERS):
            yield (LAYERS[other], i, j), VIA


def bounds(nodes):
    columns = [node[1] for node in nodes]
    rows = [node[2] for node in nodes]
    return min(columns), max(columns), min(rows), max(rows)


def route(grid, net, sources, targets, limit=400000):
    """Cheapest path from any source node to any target node, over nodes the net may use."""
    targets = set(targets)
    if not targets:
        raise RoutingError(f"{net} has nowhere to go")
    low_i, high_i, low_j, high_j = bounds(targets)

    def guess(node):
        """Distance to the targets' bounding box, which never overestimates."""
        return max(low_i - node[1], 0, node[1] - high_i) + max(low_j - node[2], 0, node[2] - high_j)

    queue, cost, parent = [], {}, {}
    for node in sorted(sources):
        if grid.free(node, net):
            cost[node] = 0.0
            parent[node] = None
            heapq.heappush(queue, (guess(node), 0.0, node))
    expanded = 0
    while queue:
        _, spent, node = heapq.heappop(queue)
        if spent > cost.get(node, float("inf")):
            continue
        if node in targets:
            path = []
            while node is not None:
                path.append(node)
                node = parent[node]
            return path[::-1]
        expanded += 1
        if expanded > limit:
            break
        for step, price in neighbours(grid, node):
            if not grid.free(step, net):
                continue
            total = spent + price
            if total < cost.get(step, float("inf")):
                cost[step] = total
                parent[step] = node
                heapq.heappush(queue, (total + guess(step), total, step))
    raise RoutingError(f"no path for {net} from {sorted(sources)[:2]} to {sorted(targets)[:2]}", net)


def route_net(grid, net, terminals, sites=()):
    """Join a net's terminals (each a set of nodes) and, where given, one of its sites.

    Returns the list of paths. Every node of a finished path is claimed for the net.
    """
    paths = []
    pending = [set(nodes) for nodes in terminals]
    if sites:
        tree = set(node for node in sites if grid.free(node, net))
    else:
        tree = pending.pop(0)
        for node in tree:
            grid.claim(node, net)
    if not tree:
        raise RoutingError(f"{net} has no free site to reach", net)
    while pending:
        # Join the terminal nearest the tree first
        low_i, high_i, low_j, high_j = bounds(tree)
        pending.sort(key=lambda nodes: min(max(low_i - i, 0, i - high_i) + max(low_j - j, 0, j - high_j)
                                           for _, i, j in nodes))
        nodes = pending.pop(0)
        path = route(grid, net, nodes, tree)
        for node in path:
            grid.claim(node, net)
        paths.append(path)
        tree |= set(path)
        if sites:
            tree = set(node for node in tree if grid.owner.get(node) == net) | set(n for n in sites if grid.free(n, net))
    return paths
