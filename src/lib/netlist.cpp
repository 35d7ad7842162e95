#include "netlist.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "input_error.hpp"
#include "parse.hpp"

namespace {

const std::set<std::string> transistor_models = {"sg13_lv_nmos", "sg13_lv_pmos"};
// Kit devices whose instances scale by m, so that parallel copies merge exactly.
const std::set<std::string> scalable_models = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"};

std::vector<std::string> words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> result;
  for (std::string word; stream >> word;) result.push_back(word);
  return result;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

double capacitance(const std::string& text) {
  static const std::map<char, double> scale = {{'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6}, {'a', 1e-18}};
  std::string number = lower(text);
  double factor = 1.0;
  if (!number.empty() && scale.count(number.back())) {
    factor = scale.at(number.back());
    number.pop_back();
  }
  const double value = parse_number(number, "capacitance " + text) * factor;
  if (!(value >= 0.0) || !std::isfinite(value)) throw InputError("capacitance " + text + " is not a finite non-negative value");
  return value;
}

// Nets of a device line: the words after the name up to the model, which is
// the last word before the first parameter.
std::vector<std::string> device_nets(const std::vector<std::string>& fields) {
  std::size_t end = 1;
  while (end < fields.size() && fields[end].find('=') == std::string::npos) ++end;
  if (end < 3) throw InputError("device line with no nets: " + fields[0]);
  return {fields.begin() + 1, fields.begin() + static_cast<long>(end) - 1};
}

bool uses_model(const std::vector<std::string>& fields, const std::set<std::string>& models) {
  for (const auto& field : fields)
    if (models.count(field)) return true;
  return false;
}

bool is_transistor(const std::vector<std::string>& fields) { return uses_model(fields, transistor_models); }

std::pair<std::string, std::string> ordered(const std::string& a, const std::string& b) {
  return a < b ? std::make_pair(a, b) : std::make_pair(b, a);
}

}  // namespace

Subcircuit read_subcircuit(std::istream& in) {
  Subcircuit circuit;
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+') {
      if (lines.empty()) throw InputError("continuation line before any line");
      lines.back() += " " + line.substr(1);
    } else {
      lines.push_back(line);
    }
  }

  bool inside = false, ended = false;
  for (const auto& line : lines) {
    const auto fields = words(line);
    if (fields.empty()) continue;
    const std::string first = lower(fields[0]);
    if (first[0] == '*') {
      if (!inside) circuit.comments.push_back(line);
      continue;
    }
    if (first == ".subckt") {
      if (inside || ended) throw InputError("more than one .subckt");
      if (fields.size() < 3) throw InputError(".subckt with no ports");
      circuit.name = fields[1];
      circuit.ports.assign(fields.begin() + 2, fields.end());
      inside = true;
      continue;
    }
    if (first == ".ends") {
      if (!inside) throw InputError(".ends before .subckt");
      inside = false;
      ended = true;
      continue;
    }
    if (!inside) throw InputError("line outside the subcircuit: " + line);
    if (first[0] == 'c') {
      if (fields.size() != 4) throw InputError("capacitor line needs two nets and a value: " + line);
      circuit.capacitors.push_back({fields[1], fields[2], capacitance(fields[3])});
    } else if (first.rfind("rfloat", 0) == 0) {
      if (fields.size() != 4 || fields[2] != "0") throw InputError("float resistor line must tie one net to 0: " + line);
      circuit.float_resistors.push_back(line);
    } else if (first[0] == 'x' || first[0] == 'r' || first[0] == 'm') {
      device_nets(fields);
      circuit.devices.push_back(line);
    } else {
      throw InputError("unknown line: " + line);
    }
  }
  if (!ended) throw InputError("no complete .subckt ... .ends");
  return circuit;
}

std::string write_subcircuit(const Subcircuit& circuit) {
  std::ostringstream out;
  for (const auto& comment : circuit.comments) out << comment << "\n";
  out << ".subckt " << circuit.name;
  for (const auto& port : circuit.ports) out << " " << port;
  out << "\n";
  for (const auto& device : circuit.devices) out << device << "\n";
  out.precision(6);
  int index = 0;
  for (const auto& capacitor : circuit.capacitors)
    out << "Cw" << index++ << " " << capacitor.first << " " << capacitor.second << " " << capacitor.farads << "\n";
  for (const auto& resistor : circuit.float_resistors) out << resistor << "\n";
  out << ".ends " << circuit.name << "\n";
  return out.str();
}

int eliminate_floating_nets(Subcircuit& circuit) {
  std::set<std::string> kept(circuit.ports.begin(), circuit.ports.end());
  kept.insert("0");
  for (const auto& device : circuit.devices)
    for (const auto& net : device_nets(words(device))) kept.insert(net);

  std::map<std::pair<std::string, std::string>, double> coupling;
  for (const auto& capacitor : circuit.capacitors)
    if (capacitor.first != capacitor.second) coupling[ordered(capacitor.first, capacitor.second)] += capacitor.farads;

  std::set<std::string> floating;
  for (const auto& [pair, farads] : coupling) {
    if (!kept.count(pair.first)) floating.insert(pair.first);
    if (!kept.count(pair.second)) floating.insert(pair.second);
  }

  // STAR-MESH, one net at a time
  for (const auto& net : floating) {
    std::map<std::string, double> star;
    for (auto it = coupling.begin(); it != coupling.end();) {
      if (it->first.first == net || it->first.second == net) {
        star[it->first.first == net ? it->first.second : it->first.first] += it->second;
        it = coupling.erase(it);
      } else {
        ++it;
      }
    }
    double total = 0.0;
    for (const auto& [other, farads] : star) total += farads;
    if (total <= 0.0) continue;
    for (auto a = star.begin(); a != star.end(); ++a)
      for (auto b = std::next(a); b != star.end(); ++b)
        coupling[ordered(a->first, b->first)] += a->second * b->second / total;
  }

  circuit.capacitors.clear();
  for (const auto& [pair, farads] : coupling)
    if (farads > 0.0) circuit.capacitors.push_back({pair.first, pair.second, farads});

  std::vector<std::string> resistors;
  for (const auto& resistor : circuit.float_resistors)
    if (!floating.count(words(resistor)[1])) resistors.push_back(resistor);
  circuit.float_resistors = resistors;
  return static_cast<int>(floating.size());
}

void merge_parallel_devices(Subcircuit& circuit) {
  std::vector<std::string> order;
  std::map<std::string, double> count;
  std::vector<std::string> devices;
  for (const auto& device : circuit.devices) {
    auto fields = words(device);
    if (!uses_model(fields, scalable_models)) {
      devices.push_back(device);
      continue;
    }
    double multiple = 1.0;
    std::string key;
    for (std::size_t i = 1; i < fields.size(); ++i) {
      if (lower(fields[i]).rfind("m=", 0) == 0) {
        multiple = parse_number(fields[i].substr(2), "m of " + fields[0]);
        continue;
      }
      key += " " + fields[i];
    }
    if (!count.count(key)) order.push_back(key);
    count[key] += multiple;
  }
  int index = 0;
  for (const auto& key : order) {
    std::ostringstream line;
    line << "Xm" << index++ << key << " m=" << count.at(key);
    devices.push_back(line.str());
  }
  circuit.devices = devices;
}

Reduction reduce(Subcircuit& circuit) {
  Reduction result;
  result.capacitors_before = static_cast<int>(circuit.capacitors.size());
  for (const auto& capacitor : circuit.capacitors) result.farads_before += capacitor.farads;
  for (const auto& device : circuit.devices) result.transistors_before += is_transistor(words(device));
  result.devices_before = static_cast<int>(circuit.devices.size());

  result.floating_nets = eliminate_floating_nets(circuit);
  merge_parallel_devices(circuit);

  result.capacitors_after = static_cast<int>(circuit.capacitors.size());
  for (const auto& capacitor : circuit.capacitors) result.farads_after += capacitor.farads;
  for (const auto& device : circuit.devices) result.transistors_after += is_transistor(words(device));
  result.devices_after = static_cast<int>(circuit.devices.size());
  return result;
}
