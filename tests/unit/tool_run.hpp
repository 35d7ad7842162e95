#pragma once

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

struct ToolRun {
  int status;
  std::string output;
};

inline ToolRun run_tool(const std::string& tool, const std::string& arguments) {
  const std::string command = std::string(TOOLS_DIR) + "/" + tool + " " + arguments + " 2>/dev/null";
  std::FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return {-1, ""};
  std::string output;
  char buffer[256];
  while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
  const int status = pclose(pipe);
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

inline double figure(const ToolRun& run, const std::string& name) {
  std::istringstream lines(run.output);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(name + " = ", 0) == 0) return std::stod(line.substr(name.size() + 3));
  return std::nan("");
}
