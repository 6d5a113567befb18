#include "groups.hpp"
#include "fingers.hpp"
#include "netlist.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

namespace ecmis {

namespace {

// layout as groups.tcl writes it

struct Rect {
    long x1 = 0, y1 = 0, x2 = 0, y2 = 0;
};

struct Tile {
    bool gate = false;
    std::string type;
    Rect box;
};

struct Terminal {
    std::string net;
    double area = 0;
    double perimeter = 0;
};

struct LayoutDevice {
    std::string model;
    long x = 0, y = 0;
    long length = 0, width = 0;
    std::string bulk, gate;
    Terminal sides[2];
};

struct Layout {
    std::string cell;
    double unit_nm = 0;
    std::vector<std::string> ports;
    std::vector<LayoutDevice> devices;
    std::vector<Tile> tiles;
};

long whole_number(const std::string& word, const std::string& where)
{
    try {
        size_t used = 0;
        long value = std::stol(word, &used);
        if (used == word.size())
            return value;
    } catch (const std::exception&) {
    }
    throw Error(where + ": '" + word + "' is not a whole number");
}

double real_number(const std::string& word, const std::string& where)
{
    try {
        size_t used = 0;
        double value = std::stod(word, &used);
        if (used == word.size() && std::isfinite(value))
            return value;
    } catch (const std::exception&) {
    }
    throw Error(where + ": '" + word + "' is not a number");
}

Layout parse_layout(const std::string& text, const std::string& cell, const std::string& source)
{
    Layout layout;
    bool ended = false;
    int number = 0;
    for (const auto& line : split_lines(text)) {
        ++number;
        std::string where = source + " line " + std::to_string(number);
        auto words = split_words(line);
        if (words.empty())
            continue;
        if (ended)
            throw Error(where + ": text after end");
        const std::string& key = words[0];
        if (number == 1 && key != "cell")
            throw Error(where + ": does not start with the cell");
        if (key == "cell" && words.size() == 2) {
            layout.cell = words[1];
        } else if (key == "unit_nm" && words.size() == 2) {
            layout.unit_nm = real_number(words[1], where);
        } else if (key == "port" && words.size() == 2) {
            layout.ports.push_back(words[1]);
        } else if (key == "device" && words.size() >= 10) {
            LayoutDevice device;
            device.model = words[2];
            device.x = whole_number(words[3], where);
            device.y = whole_number(words[4], where);
            device.length = whole_number(words[5], where);
            device.width = whole_number(words[6], where);
            device.bulk = words[7];
            if ((words.size() - 8) % 3 != 0)
                throw Error(where + ": terminals are not in threes");
            size_t count = (words.size() - 8) / 3;
            if (count != 3)
                throw Error(where + ": device " + device.model + " at " + words[3] + " " + words[4] + " has " +
                            std::to_string(count) + " terminals, not gate, source and drain");
            device.gate = words[8];
            for (int side = 0; side < 2; ++side) {
                size_t at = 11 + 3 * side;
                device.sides[side] = {words[at], real_number(words[at + 1], where), real_number(words[at + 2], where)};
            }
            layout.devices.push_back(device);
        } else if ((key == "gate" || key == "poly") && words.size() == 6) {
            Tile tile;
            tile.gate = key == "gate";
            tile.type = words[1];
            tile.box = {whole_number(words[2], where), whole_number(words[3], where),
                        whole_number(words[4], where), whole_number(words[5], where)};
            if (tile.box.x2 <= tile.box.x1 || tile.box.y2 <= tile.box.y1)
                throw Error(where + ": empty rectangle");
            layout.tiles.push_back(tile);
        } else if (key == "end" && words.size() == 1) {
            ended = true;
        } else {
            throw Error(where + ": cannot read '" + trim(line) + "'");
        }
    }
    if (!ended)
        throw Error(source + ": no end line, so the extraction stopped early");
    if (layout.cell != cell)
        throw Error(source + ": holds cell '" + layout.cell + "', not " + cell);
    if (layout.unit_nm <= 0)
        throw Error(source + ": no unit");
    if (layout.devices.empty())
        throw Error(source + ": no device in the layout of " + cell);
    if (layout.ports.empty())
        throw Error(source + ": no port in the layout of " + cell);
    return layout;
}

struct DisjointSet {
    std::vector<int> parent;

    explicit DisjointSet(size_t size) : parent(size)
    {
        std::iota(parent.begin(), parent.end(), 0);
    }

    int find(int item)
    {
        while (parent[item] != item)
            item = parent[item] = parent[parent[item]];
        return item;
    }

    void join(int first, int second)
    {
        first = find(first);
        second = find(second);
        if (first != second)
            parent[std::max(first, second)] = std::min(first, second);
    }
};

// shared edge or overlap; tiles that meet only at a corner are not connected
bool touches(const Rect& a, const Rect& b)
{
    long overlap_x = std::min(a.x2, b.x2) - std::max(a.x1, b.x1);
    long overlap_y = std::min(a.y2, b.y2) - std::max(a.y1, b.y1);
    return overlap_x >= 0 && overlap_y >= 0 && (overlap_x > 0 || overlap_y > 0);
}

// gate geometry of every layout device

struct Gate {
    Rect box;             // bounding box of the device's gate tiles
    int shape = -1;       // connected poly shape, numbered by leftmost gate edge
};

struct Geometry {
    std::vector<Gate> gates;    // one per layout device
    int shapes = 0;
};

Geometry gate_geometry(const Layout& layout)
{
    const auto& tiles = layout.tiles;
    size_t count = tiles.size();
    DisjointSet poly(count), gate(count);
    for (size_t i = 0; i < count; ++i)
        for (size_t j = i + 1; j < count; ++j)
            if (touches(tiles[i].box, tiles[j].box)) {
                poly.join(i, j);
                if (tiles[i].gate && tiles[j].gate && tiles[i].type == tiles[j].type)
                    gate.join(i, j);
            }

    // the device's corner point lies inside one of its gate tiles
    Geometry geometry;
    std::map<int, int> region_device;
    std::vector<int> device_region;
    for (size_t d = 0; d < layout.devices.size(); ++d) {
        const auto& device = layout.devices[d];
        int found = -1;
        for (size_t t = 0; t < count; ++t) {
            const auto& box = tiles[t].box;
            if (tiles[t].gate && box.x1 <= device.x && device.x < box.x2 && box.y1 <= device.y && device.y < box.y2)
                found = gate.find(t);
        }
        if (found < 0)
            throw Error(layout.cell + ": device " + device.model + " at " + std::to_string(device.x) + " " +
                        std::to_string(device.y) + " lies on no gate tile");
        if (region_device.count(found))
            throw Error(layout.cell + ": two devices share the gate at " + std::to_string(device.x) + " " +
                        std::to_string(device.y));
        region_device[found] = d;
        device_region.push_back(found);
    }
    for (size_t t = 0; t < count; ++t)
        if (tiles[t].gate && !region_device.count(gate.find(t)))
            throw Error(layout.cell + ": the gate tile at " + std::to_string(tiles[t].box.x1) + " " +
                        std::to_string(tiles[t].box.y1) + " belongs to no extracted device");

    std::vector<Rect> boxes(layout.devices.size());
    for (size_t d = 0; d < layout.devices.size(); ++d) {
        bool first = true;
        for (size_t t = 0; t < count; ++t) {
            if (!tiles[t].gate || gate.find(t) != device_region[d])
                continue;
            const auto& box = tiles[t].box;
            if (first)
                boxes[d] = box;
            boxes[d] = {std::min(boxes[d].x1, box.x1), std::min(boxes[d].y1, box.y1),
                        std::max(boxes[d].x2, box.x2), std::max(boxes[d].y2, box.y2)};
            first = false;
        }
    }

    std::map<int, ShapeKey> keys;
    for (size_t d = 0; d < layout.devices.size(); ++d) {
        int root = poly.find(device_region[d]);
        auto found = keys.find(root);
        if (found == keys.end())
            keys[root] = {boxes[d].x1, boxes[d].x1, boxes[d].y1, root};
        else if (boxes[d].x1 < found->second.gate_x || (boxes[d].x1 == found->second.gate_x && boxes[d].y1 < found->second.gate_y))
            found->second = {boxes[d].x1, found->second.poly_x, boxes[d].y1, root};
    }
    for (size_t t = 0; t < count; ++t) {
        auto found = keys.find(poly.find(t));
        if (found != keys.end())
            found->second.poly_x = std::min(found->second.poly_x, tiles[t].box.x1);
    }
    std::vector<ShapeKey> listed;
    for (const auto& [root, key] : keys)
        listed.push_back(key);
    std::vector<int> order = shape_order(listed);
    std::map<int, int> shape_of_root;
    for (size_t i = 0; i < order.size(); ++i)
        shape_of_root[order[i]] = i;
    geometry.shapes = order.size();
    for (size_t d = 0; d < layout.devices.size(); ++d)
        geometry.gates.push_back({boxes[d], shape_of_root[poly.find(device_region[d])]});
    return geometry;
}

// one finger of a device, for matching

struct Finger {
    int owner = 0;              // netlist device or layout device index
    char type = 'n';
    std::string model;
    long width = 0, length = 0; // nm, width per finger
    int gate = 0, bulk = 0;
    int sides[2] = {0, 0};
    double area[2] = {0, 0}, perimeter[2] = {0, 0};
    bool sized = false;         // area and perimeter known for this one finger
};

struct Circuit {
    std::vector<std::string> nets;
    std::vector<bool> port;
    std::map<std::string, int> index;
    std::vector<Finger> fingers;

    int net(const std::string& name)
    {
        auto found = index.find(name);
        if (found != index.end())
            return found->second;
        index[name] = nets.size();
        nets.push_back(name);
        port.push_back(false);
        return nets.size() - 1;
    }
};

// netlists written by Magic without a scale line are in microns, others in metres
long length_nm(double value)
{
    return std::llround(value < 1e-3 ? value * 1e9 : value * 1e3);
}

double area_um2(double value)
{
    return value < 1e-6 ? value * 1e12 : value;
}

double perimeter_um(double value)
{
    return value < 1e-3 ? value * 1e6 : value;
}

int finger_count(const Transistor& device)
{
    double count = 1;
    for (const auto& [key, value] : device.params) {
        std::string name = lower(key);
        if (name == "ng" || name == "nf" || name == "m")
            count *= spice_number(value);
    }
    if (count < 1 || std::fabs(count - std::round(count)) > 1e-9)
        throw Error("device " + device.name + " has a finger count that is not a whole number");
    return std::lround(count);
}

int fingers_per_width(const Transistor& device)
{
    for (const auto& [key, value] : device.params) {
        std::string name = lower(key);
        if (name == "ng" || name == "nf")
            return std::lround(spice_number(value));
    }
    return 1;
}

// color refinement over both circuits, port nets anchored by name

struct Colors {
    std::vector<int> device[2];
    std::vector<int> net[2];
    size_t classes = 0;
};

class Matcher {
public:
    Matcher(const Circuit& layout, const Circuit& netlist) : sides{&layout, &netlist} {}

    Colors initial() const
    {
        std::map<std::vector<long>, int> ids;
        std::map<std::string, long> names;
        auto name_id = [&](const std::string& name) {
            return names.emplace(name, names.size()).first->second;
        };
        Colors colors;
        for (int s = 0; s < 2; ++s) {
            for (const auto& finger : sides[s]->fingers) {
                std::vector<long> key = {0, finger.type, name_id(finger.model), finger.width, finger.length};
                colors.device[s].push_back(ids.emplace(key, ids.size()).first->second);
            }
            for (size_t n = 0; n < sides[s]->nets.size(); ++n) {
                std::vector<long> key = {1};
                if (sides[s]->port[n])
                    key.push_back(1 + name_id(sides[s]->nets[n]));
                colors.net[s].push_back(ids.emplace(key, ids.size()).first->second);
            }
        }
        colors.classes = ids.size();
        return colors;
    }

    Colors refine(const Colors& old) const
    {
        std::map<std::vector<long>, int> ids;
        Colors colors;
        for (int s = 0; s < 2; ++s) {
            const auto& fingers = sides[s]->fingers;
            std::vector<std::vector<long>> incident(sides[s]->nets.size());
            for (size_t f = 0; f < fingers.size(); ++f) {
                const auto& finger = fingers[f];
                long a = old.net[s][finger.sides[0]], b = old.net[s][finger.sides[1]];
                std::vector<long> key = {0, old.device[s][f], old.net[s][finger.gate], std::min(a, b), std::max(a, b),
                                         old.net[s][finger.bulk]};
                colors.device[s].push_back(ids.emplace(key, ids.size()).first->second);
                long color = old.device[s][f];
                incident[finger.gate].push_back(4 * color);
                incident[finger.sides[0]].push_back(4 * color + 1);
                incident[finger.sides[1]].push_back(4 * color + 1);
                incident[finger.bulk].push_back(4 * color + 2);
            }
            for (size_t n = 0; n < sides[s]->nets.size(); ++n) {
                std::vector<long> key = {1, old.net[s][n]};
                if (!sides[s]->port[n]) {
                    std::sort(incident[n].begin(), incident[n].end());
                    key.insert(key.end(), incident[n].begin(), incident[n].end());
                }
                colors.net[s].push_back(ids.emplace(key, ids.size()).first->second);
            }
        }
        colors.classes = ids.size();
        return colors;
    }

    Colors stable(Colors colors) const
    {
        for (;;) {
            Colors next = refine(colors);
            if (next.classes == colors.classes)
                return next;
            colors = next;
        }
    }

    // colors whose counts differ between the two sides
    static std::vector<int> unbalanced(const std::vector<int>& layout, const std::vector<int>& netlist)
    {
        std::map<int, int> count;
        for (int color : layout)
            ++count[color];
        for (int color : netlist)
            --count[color];
        std::vector<int> found;
        for (const auto& [color, balance] : count)
            if (balance != 0)
                found.push_back(color);
        return found;
    }

    static bool balanced(const Colors& colors)
    {
        return unbalanced(colors.device[0], colors.device[1]).empty() && unbalanced(colors.net[0], colors.net[1]).empty();
    }

    static void individualize(Colors& colors, int layout_finger, int netlist_finger)
    {
        int fresh = colors.classes;
        colors.device[0][layout_finger] = fresh;
        colors.device[1][netlist_finger] = fresh;
        colors.classes += 1;
    }

private:
    const Circuit* sides[2];
};

// pairing of layout fingers to netlist fingers

struct Pairing {
    const Circuit& layout;
    const Circuit& netlist;
    const Geometry& geometry;
    const std::string& cell;
    const Matcher& matcher;
    std::vector<std::pair<int, int>> chosen;
    int trials = 0;

    static constexpr int trial_limit = 2000;

    double size_distance(const Finger& a, const Finger& b) const
    {
        if (!a.sized || !b.sized)
            return 0;
        double straight = std::fabs(a.area[0] - b.area[0]) + std::fabs(a.area[1] - b.area[1]) +
                          std::fabs(a.perimeter[0] - b.perimeter[0]) + std::fabs(a.perimeter[1] - b.perimeter[1]);
        double crossed = std::fabs(a.area[0] - b.area[1]) + std::fabs(a.area[1] - b.area[0]) +
                         std::fabs(a.perimeter[0] - b.perimeter[1]) + std::fabs(a.perimeter[1] - b.perimeter[0]);
        return std::min(straight, crossed);
    }

    bool search(Colors colors, std::vector<int>& result)
    {
        colors = matcher.stable(colors);
        if (!Matcher::balanced(colors))
            return false;

        std::map<int, std::vector<int>> members[2];
        for (int s = 0; s < 2; ++s)
            for (size_t f = 0; f < colors.device[s].size(); ++f)
                members[s][colors.device[s][f]].push_back(f);
        int ambiguous = -1;
        size_t smallest = 0;
        for (const auto& [color, list] : members[0])
            if (list.size() > 1 && (ambiguous < 0 || list.size() < smallest)) {
                ambiguous = color;
                smallest = list.size();
            }
        if (ambiguous < 0) {
            result.assign(colors.device[0].size(), -1);
            for (const auto& [color, list] : members[0])
                result[list[0]] = members[1][color][0];
            return true;
        }

        // the leftmost layout finger of the class, against every netlist finger of the class
        auto layout_fingers = members[0][ambiguous];
        int pick = *std::min_element(layout_fingers.begin(), layout_fingers.end(), [&](int a, int b) {
            const auto& ga = geometry.gates[layout.fingers[a].owner];
            const auto& gb = geometry.gates[layout.fingers[b].owner];
            return std::tie(ga.shape, ga.box.x1, ga.box.y1) < std::tie(gb.shape, gb.box.x1, gb.box.y1);
        });
        int pick_shape = geometry.gates[layout.fingers[pick].owner].shape;
        auto candidates = members[1][ambiguous];
        auto sibling = [&](int candidate) {
            for (const auto& [layout_finger, netlist_finger] : chosen)
                if (netlist.fingers[netlist_finger].owner == netlist.fingers[candidate].owner &&
                    geometry.gates[layout.fingers[layout_finger].owner].shape == pick_shape)
                    return 0;
            return 1;
        };
        std::stable_sort(candidates.begin(), candidates.end(), [&](int a, int b) {
            int sa = sibling(a), sb = sibling(b);
            if (sa != sb)
                return sa < sb;
            double da = size_distance(layout.fingers[pick], netlist.fingers[a]);
            double db = size_distance(layout.fingers[pick], netlist.fingers[b]);
            if (std::fabs(da - db) > 1e-9)
                return da < db;
            return a < b;
        });
        for (int candidate : candidates) {
            if (++trials > trial_limit)
                throw Error(cell + ": pairing layout and netlist devices took more than " + std::to_string(trial_limit) +
                            " trials");
            Colors next = colors;
            Matcher::individualize(next, pick, candidate);
            chosen.push_back({pick, candidate});
            if (search(next, result))
                return true;
            chosen.pop_back();
        }
        return false;
    }
};

std::string um_text(double value)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(4) << value;
    std::string result = text.str();
    while (result.back() == '0')
        result.pop_back();
    if (result.back() == '.')
        result.pop_back();
    return result;
}

struct DeviceText {
    const Circuit& layout;
    const Circuit& netlist;
    const Layout& cell_layout;
    const Geometry& geometry;
    const Subcircuit& subcircuit;

    std::string finger(int side, int f) const
    {
        const Circuit& circuit = side == 0 ? layout : netlist;
        const auto& finger = circuit.fingers[f];
        std::ostringstream text;
        if (side == 1)
            text << subcircuit.transistors[finger.owner].name << " ";
        text << "(" << finger.type << ", gate " << circuit.nets[finger.gate] << ", " << circuit.nets[finger.sides[0]] << " "
             << circuit.nets[finger.sides[1]] << ", w " << um_text(finger.width / 1000.0) << " l "
             << um_text(finger.length / 1000.0);
        if (side == 0)
            text << ", at x " << um_text(geometry.gates[finger.owner].box.x1 * cell_layout.unit_nm / 1000.0) << " um";
        text << ")";
        return text.str();
    }
};

// every device's fingers paired, or an error naming what has no partner
std::vector<int> pair_fingers(const Circuit& layout, const Circuit& netlist, const DeviceText& text_of,
                              const Geometry& geometry, const std::string& cell)
{
    Matcher matcher(layout, netlist);
    Colors colors = matcher.initial();

    // the first round that splits the two sides apart names the devices most closely
    for (;;) {
        Colors next = matcher.refine(colors);
        auto devices = Matcher::unbalanced(next.device[0], next.device[1]);
        if (!devices.empty()) {
            std::ostringstream text;
            text << cell << ": layout and netlist devices do not pair up";
            for (int color : devices) {
                std::vector<std::string> names[2];
                std::set<int> owners;
                for (int s = 0; s < 2; ++s) {
                    const Circuit& circuit = s == 0 ? layout : netlist;
                    for (size_t f = 0; f < next.device[s].size(); ++f) {
                        if (next.device[s][f] != color)
                            continue;
                        if (s == 1 && !owners.insert(circuit.fingers[f].owner).second)
                            continue;
                        names[s].push_back(text_of.finger(s, f));
                    }
                }
                int counts[2] = {0, 0};
                for (int s = 0; s < 2; ++s)
                    counts[s] = std::count(next.device[s].begin(), next.device[s].end(), color);
                text << "\n  netlist " << counts[1] << " finger(s):";
                for (const auto& name : names[1])
                    text << " " << name;
                if (names[1].empty())
                    text << " none";
                text << "; layout " << counts[0] << " finger(s):";
                for (const auto& name : names[0])
                    text << " " << name;
                if (names[0].empty())
                    text << " none";
            }
            throw Error(text.str());
        }
        if (next.classes == colors.classes) {
            colors = next;
            break;
        }
        colors = next;
    }
    if (!Matcher::balanced(colors))
        throw Error(cell + ": layout and netlist nets do not pair up");

    Pairing pairing{layout, netlist, geometry, cell, matcher, {}, 0};
    std::vector<int> result;
    if (!pairing.search(colors, result))
        throw Error(cell + ": no pairing of layout and netlist devices keeps every connection");
    return result;
}

fs::path pdk_folder(const Kit& kit)
{
    fs::path lef = expand(kit.lef);
    for (fs::path folder = lef.parent_path(); folder.has_relative_path(); folder = folder.parent_path())
        if (folder.filename() == "libs.ref")
            return folder.parent_path();
    throw Error("kit " + kit.name + ": cannot find the PDK folder above " + lef.string());
}

fs::path need_file(const fs::path& path, const std::string& what)
{
    if (!fs::exists(path))
        throw Error(what + " " + path.string() + " does not exist");
    return path;
}

// the last lines that name an error, or the last lines at all
std::string last_lines(const std::string& text, size_t count)
{
    std::vector<std::string> lines, errors;
    for (const auto& line : split_lines(text)) {
        lines.push_back(line);
        if (lower(line).find("error") != std::string::npos)
            errors.push_back(line);
    }
    const auto& chosen = errors.empty() ? lines : errors;
    std::string result;
    for (size_t i = chosen.size() > count ? chosen.size() - count : 0; i < chosen.size(); ++i)
        result += "\n  " + trim(chosen[i]);
    return result;
}

Layout extract_layout(const Kit& kit, const std::string& cell, const fs::path& run_folder)
{
    fs::path source = expand(replace_all(kit.layout, "{cell}", cell));
    need_file(source, "layout of " + cell);
    std::string format = source.extension().string();
    if (format != ".mag" && format != ".gds")
        throw Error("layout " + source.string() + " is neither .mag nor .gds");
    fs::path pdk = pdk_folder(kit);
    fs::path rc = need_file(pdk / "libs.tech/magic" / (pdk.filename().string() + ".magicrc"), "Magic startup file");
    fs::path script = need_file(project_root() / "magic/groups.tcl", "Magic script");

    fs::create_directories(run_folder);
    fs::path folder = fs::absolute(run_folder);
    for (const auto& stale : {cell + ".ext", std::string("cell.layout"), std::string("layout.spice"), std::string("tiles.mag")})
        fs::remove(folder / stale);
    fs::path copy = folder / source.filename();
    fs::copy_file(source, copy, fs::copy_options::overwrite_existing);

    bool beside_before = fs::exists(source.parent_path() / (cell + ".ext"));
    auto outcome = run_command({"magic", "-dnull", "-noconsole", "-rcfile", rc.string(), script.string()}, folder,
                               {{"ECMIS_CELL", cell}, {"ECMIS_LAYOUT", copy.string()}, {"ECMIS_OUTPUT", "cell.layout"}});
    write_text(folder / "magic.log", outcome.out + outcome.err);
    if (!beside_before && fs::exists(source.parent_path() / (cell + ".ext")))
        throw Error(cell + ": Magic wrote an .ext file beside the kit's layout in " + source.parent_path().string());
    if (outcome.status != 0)
        throw Error(cell + ": Magic failed with status " + std::to_string(outcome.status) + last_lines(outcome.out + outcome.err, 6));

    // Magic reports a damaged layout and carries on with an empty cell
    for (const auto& line : split_lines(outcome.out + "\n" + outcome.err)) {
        std::string text = lower(line);
        if (text.find("error") != std::string::npos || text.find("creating new cell") != std::string::npos ||
            text.find("unexpected") != std::string::npos)
            throw Error(cell + ": Magic reported '" + trim(line) + "' on " + source.string());
    }
    if (!fs::exists(folder / "cell.layout"))
        throw Error(cell + ": Magic wrote no extraction" + last_lines(outcome.err + outcome.out, 6));
    return parse_layout(read_text(folder / "cell.layout"), cell, (folder / "cell.layout").string());
}

void compare_with_netgen(const Kit& kit, const std::string& cell, const Subcircuit& netlist, const fs::path& run_folder)
{
    fs::path pdk = pdk_folder(kit);
    fs::path setup = need_file(pdk / "libs.tech/netgen" / (pdk.filename().string() + "_setup.tcl"), "netgen setup");
    fs::path folder = fs::absolute(run_folder);
    fs::remove(folder / "netgen.out");

    // parasitic capacitors are left out, because the layout side has none
    Subcircuit devices = netlist;
    devices.others.clear();
    write_text(folder / "netlist.spice", write_subcircuit(devices, cell + ", transistors of the characterised netlist"));

    auto outcome = run_command({"netgen", "-batch", "lvs", "layout.spice " + cell, "netlist.spice " + cell, setup.string(),
                                "netgen.out"},
                               folder);
    write_text(folder / "netgen.log", outcome.out + outcome.err);
    if (outcome.status != 0 || !fs::exists(folder / "netgen.out"))
        throw Error(cell + ": netgen failed with status " + std::to_string(outcome.status) + last_lines(outcome.err + outcome.out, 6));
    std::string report = read_text(folder / "netgen.out");
    if (report.find("Final result: Circuits match uniquely.") == std::string::npos ||
        report.find("Property errors were found") != std::string::npos) {
        std::string verdict;
        for (const auto& line : split_lines(report))
            if (line.find("Final result") != std::string::npos || line.find("Property errors") != std::string::npos ||
                line.find("failed") != std::string::npos)
                verdict += "\n  " + trim(line);
        throw Error(cell + ": netgen does not find the layout and the netlist to match uniquely (" +
                    (folder / "netgen.out").string() + ")" + verdict);
    }
}

int group_of_rank(int rank)
{
    return rank % 2 == 0 ? 1 : 2;
}

}

int Groups::group_of(const std::string& device) const
{
    for (const auto& row : rows)
        if (row.device == device)
            return row.group;
    throw Error("cell " + cell + " has no device " + device + " in its groups");
}

Groups assign_groups(const Kit& kit, const std::string& cell_name, const fs::path& netlist_file, const fs::path& run_folder)
{
    std::string cell = kit.full_name(cell_name);
    std::vector<std::string> models;
    for (const auto& [model, kind] : kit.devices)
        models.push_back(model);
    Subcircuit subcircuit = read_subcircuit(need_file(netlist_file, "netlist"), cell, models);
    Layout layout = extract_layout(kit, cell, run_folder);
    Geometry geometry = gate_geometry(layout);

    // ports anchor the match and must agree by name
    std::set<std::string> layout_ports(layout.ports.begin(), layout.ports.end());
    std::set<std::string> netlist_ports(subcircuit.ports.begin(), subcircuit.ports.end());
    if (layout_ports != netlist_ports) {
        std::string text = cell + ": ports differ between layout and netlist:";
        for (const auto& port : layout_ports)
            if (!netlist_ports.count(port))
                text += " " + port + " (layout only)";
        for (const auto& port : netlist_ports)
            if (!layout_ports.count(port))
                text += " " + port + " (netlist only)";
        throw Error(text);
    }

    Circuit layout_circuit, netlist_circuit;
    for (auto* circuit : {&layout_circuit, &netlist_circuit})
        for (const auto& port : layout_ports)
            circuit->port[circuit->net(port)] = true;
    double unit_um = layout.unit_nm / 1000.0;
    for (size_t d = 0; d < layout.devices.size(); ++d) {
        const auto& device = layout.devices[d];
        auto kind = kit.devices.find(device.model);
        if (kind == kit.devices.end())
            throw Error(cell + ": layout device " + device.model + " at x " + um_text(device.x * unit_um) +
                        " um is of no model that the kit lists");
        Finger finger;
        finger.owner = d;
        finger.type = kind->second.polarity;
        finger.model = device.model;
        finger.width = std::llround(device.width * layout.unit_nm);
        finger.length = std::llround(device.length * layout.unit_nm);
        finger.gate = layout_circuit.net(device.gate);
        finger.bulk = layout_circuit.net(device.bulk);
        for (int side = 0; side < 2; ++side) {
            finger.sides[side] = layout_circuit.net(device.sides[side].net);
            finger.area[side] = device.sides[side].area * unit_um * unit_um;
            finger.perimeter[side] = device.sides[side].perimeter * unit_um;
        }
        finger.sized = true;
        layout_circuit.fingers.push_back(finger);
    }
    for (size_t d = 0; d < subcircuit.transistors.size(); ++d) {
        const auto& device = subcircuit.transistors[d];
        int count = finger_count(device);
        Finger finger;
        finger.owner = d;
        finger.type = kit.devices.at(device.model).polarity;
        finger.model = device.model;
        finger.width = length_nm(spice_number(device.param("w")) / fingers_per_width(device));
        finger.length = length_nm(spice_number(device.param("l")));
        finger.gate = netlist_circuit.net(device.gate);
        finger.bulk = netlist_circuit.net(device.bulk);
        finger.sides[0] = netlist_circuit.net(device.drain);
        finger.sides[1] = netlist_circuit.net(device.source);
        if (count == 1) {
            try {
                finger.area[0] = area_um2(spice_number(device.param("ad")));
                finger.area[1] = area_um2(spice_number(device.param("as")));
                finger.perimeter[0] = perimeter_um(spice_number(device.param("pd")));
                finger.perimeter[1] = perimeter_um(spice_number(device.param("ps")));
                finger.sized = true;
            } catch (const Error&) {
                finger.sized = false;
            }
        }
        for (int i = 0; i < count; ++i)
            netlist_circuit.fingers.push_back(finger);
    }

    DeviceText text_of{layout_circuit, netlist_circuit, layout, geometry, subcircuit};
    auto paired = pair_fingers(layout_circuit, netlist_circuit, text_of, geometry, cell);

    // fingers of one netlist device share a unit
    size_t devices = subcircuit.transistors.size();
    std::vector<std::vector<int>> fingers_of(devices);
    for (size_t f = 0; f < paired.size(); ++f)
        fingers_of[netlist_circuit.fingers[paired[f]].owner].push_back(layout_circuit.fingers[f].owner);
    DisjointSet units(geometry.shapes);
    for (const auto& list : fingers_of)
        for (int finger : list)
            units.join(geometry.gates[list[0]].shape, geometry.gates[finger].shape);

    // parallel lines of one gate are fingers of one device too
    auto owners = finger_owners(subcircuit);
    std::map<std::string, size_t> index_of;
    for (size_t d = 0; d < devices; ++d)
        index_of[subcircuit.transistors[d].name] = d;
    std::map<std::string, std::set<int>> owner_shapes;
    for (size_t d = 0; d < devices; ++d) {
        size_t owner = index_of.at(owners.at(subcircuit.transistors[d].name));
        units.join(geometry.gates[fingers_of[owner][0]].shape, geometry.gates[fingers_of[d][0]].shape);
        for (int finger : fingers_of[d])
            owner_shapes[subcircuit.transistors[owner].name].insert(geometry.gates[finger].shape);
    }

    // shapes are numbered in rank order, so a unit's first shape carries its key
    std::map<int, int> rank_of_unit;
    for (int shape = 0; shape < geometry.shapes; ++shape)
        if (units.find(shape) == shape)
            rank_of_unit.emplace(shape, rank_of_unit.size());

    Groups groups;
    groups.cell = cell;
    std::vector<int> device_of_layout(layout.devices.size(), -1);
    for (size_t d = 0; d < devices; ++d) {
        const auto& device = subcircuit.transistors[d];
        GroupRow row;
        row.device = device.name;
        row.type = kit.devices.at(device.model).polarity;
        row.gate_net = device.gate;
        long left = geometry.gates[fingers_of[d][0]].box.x1;
        for (int finger : fingers_of[d]) {
            left = std::min(left, geometry.gates[finger].box.x1);
            device_of_layout[finger] = d;
        }
        row.gate_x = left * layout.unit_nm / 1000.0;
        row.unit = units.find(geometry.gates[fingers_of[d][0]].shape);
        row.rank = rank_of_unit.at(row.unit);
        row.group = group_of_rank(row.rank);
        groups.rows.push_back(row);
    }
    for (size_t d = 0; d < devices; ++d) {
        std::set<int> shapes;
        for (int finger : fingers_of[d])
            shapes.insert(geometry.gates[finger].shape);
        if (shapes.size() > 1)
            groups.notes.push_back(subcircuit.transistors[d].name + " has fingers on " + std::to_string(shapes.size()) +
                                   " poly shapes, merged into unit " + std::to_string(groups.rows[d].unit));
    }
    for (const auto& [owner, shapes] : owner_shapes) {
        std::string lines;
        for (const auto& [finger, of] : owners)
            if (of == owner && finger != owner)
                lines += " " + finger;
        if (shapes.size() > 1 && !lines.empty())
            groups.notes.push_back(owner + " and its parallel lines" + lines + " lie on " + std::to_string(shapes.size()) +
                                   " poly shapes, merged into unit " + std::to_string(units.find(*shapes.begin())));
    }

    // neighbouring gates of different shapes in one group, row by row
    for (char type : {'n', 'p'}) {
        std::vector<int> row;
        for (size_t f = 0; f < layout.devices.size(); ++f)
            if (layout_circuit.fingers[f].type == type)
                row.push_back(f);
        std::sort(row.begin(), row.end(), [&](int a, int b) {
            return std::tie(geometry.gates[a].box.x1, geometry.gates[a].box.y1) <
                   std::tie(geometry.gates[b].box.x1, geometry.gates[b].box.y1);
        });
        for (size_t i = 0; i + 1 < row.size(); ++i) {
            int left = row[i], right = row[i + 1];
            if (geometry.gates[left].shape == geometry.gates[right].shape)
                continue;
            const auto& first = groups.rows[device_of_layout[left]];
            const auto& second = groups.rows[device_of_layout[right]];
            if (first.group != second.group)
                continue;
            groups.notes.push_back(std::string(1, type) + " row: neighbouring gates " + first.device + " at x " +
                                   um_text(geometry.gates[left].box.x1 * unit_um) + " and " + second.device + " at x " +
                                   um_text(geometry.gates[right].box.x1 * unit_um) + " um are both in group " +
                                   std::to_string(first.group));
        }
    }

    compare_with_netgen(kit, cell, subcircuit, run_folder);
    return groups;
}

void write_groups(const Groups& groups, const fs::path& file)
{
    std::ostringstream text;
    text << "cell " << groups.cell << "\n";
    text << "columns device type gate_net gate_x_um unit rank group\n";
    for (const auto& row : groups.rows)
        text << "row " << row.device << " " << row.type << " " << row.gate_net << " " << um_text(row.gate_x) << " "
             << row.unit << " " << row.rank << " " << row.group << "\n";
    for (const auto& note : groups.notes)
        text << "note " << note << "\n";
    text << "end\n";
    write_text(file, text.str());
}

Groups read_groups(const fs::path& file)
{
    Groups groups;
    bool ended = false, columns = false;
    int number = 0;
    std::set<std::string> seen;
    for (const auto& line : split_lines(read_text(file))) {
        ++number;
        std::string where = file.string() + " line " + std::to_string(number);
        auto words = split_words(line);
        if (words.empty())
            continue;
        if (ended)
            throw Error(where + ": text after end");
        if (number == 1 && (words[0] != "cell" || words.size() != 2))
            throw Error(where + ": does not start with the cell");
        if (words[0] == "cell" && number == 1) {
            groups.cell = words[1];
        } else if (words[0] == "columns" && line == "columns device type gate_net gate_x_um unit rank group") {
            columns = true;
        } else if (words[0] == "row" && words.size() == 8 && columns) {
            GroupRow row;
            row.device = words[1];
            if (words[2] != "n" && words[2] != "p")
                throw Error(where + ": type is n or p");
            row.type = words[2][0];
            row.gate_net = words[3];
            row.gate_x = real_number(words[4], where);
            row.unit = whole_number(words[5], where);
            row.rank = whole_number(words[6], where);
            row.group = whole_number(words[7], where);
            if (row.unit < 0 || row.rank < 0 || row.group != group_of_rank(row.rank))
                throw Error(where + ": group " + words[7] + " does not follow from rank " + words[6]);
            if (!seen.insert(row.device).second)
                throw Error(where + ": device " + row.device + " appears twice");
            groups.rows.push_back(row);
        } else if (words[0] == "note" && words.size() > 1) {
            groups.notes.push_back(trim(trim(line).substr(4)));
        } else if (words[0] == "end" && words.size() == 1) {
            ended = true;
        } else {
            throw Error(where + ": cannot read '" + trim(line) + "'");
        }
    }
    if (!ended)
        throw Error(file.string() + ": no end line");
    if (groups.rows.empty())
        throw Error(file.string() + ": no device");
    return groups;
}

int command_groups(const std::vector<std::string>& args)
{
    if (args.size() != 5) {
        std::cerr << "usage: ecmis groups KIT CELL NETLIST OUTFILE RUNFOLDER\n";
        return 2;
    }
    try {
        Kit kit = load_kit(args[0]);
        Groups groups = assign_groups(kit, args[1], args[2], args[4]);
        write_groups(groups, args[3]);
        for (const auto& note : groups.notes)
            std::cout << groups.cell << ": note: " << note << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "ecmis groups: " << error.what() << "\n";
        return 1;
    }
}

std::vector<int> shape_order(std::vector<ShapeKey> keys)
{
    std::sort(keys.begin(), keys.end(), [](const ShapeKey& a, const ShapeKey& b) {
        return std::tie(a.gate_x, a.poly_x, a.gate_y, a.id) < std::tie(b.gate_x, b.poly_x, b.gate_y, b.id);
    });
    std::vector<int> ids;
    for (const auto& key : keys)
        ids.push_back(key.id);
    return ids;
}

}
