#pragma once

#include <string>

double parse_number(const std::string& text, const std::string& what);
int parse_count(const std::string& text, const std::string& what);
