#pragma once

#include <string>
#include <vector>

double parse_number(const std::string& text, const std::string& what);
int parse_count(const std::string& text, const std::string& what);
// The words of a line, up to a # comment
std::vector<std::string> fields_of(const std::string& line);
// Whole values in full, others to six significant digits
std::string plain_number(double value);
