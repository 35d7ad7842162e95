#pragma once

#include <functional>
#include <string>
#include <vector>

double parse_number(const std::string& text, const std::string& what);
int parse_count(const std::string& text, const std::string& what);
// The words of a line, up to a # comment
std::vector<std::string> fields_of(const std::string& line);
// Whole values in full, others to six significant digits
std::string plain_number(double value);

// A number as printf writes it with the format, and the number read back from
// that text, for figures that later steps take at their printed digits
std::string printed(const char* format, double value);
double as_printed(const char* format, double value);

// Calls take(words, "path:line") for every line of the file that has words
void for_each_line(const std::string& path,
                   const std::function<void(const std::vector<std::string>&, const std::string&)>& take);
