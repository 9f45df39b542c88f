// Small JSON reader

#pragma once

#include <cctype>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace json {

struct Value {
    enum class Kind { null, boolean, number, string, array, object };

    Kind kind = Kind::null;
    bool flag = false;
    double number = 0.0;
    std::string text;
    std::vector<Value> items;
    std::map<std::string, Value> members;

    bool is_null() const { return kind == Kind::null; }

    const Value& operator[](const std::string& key) const {
        if (kind != Kind::object)
            throw std::runtime_error("json: not an object where \"" + key + "\" was looked up");
        auto found = members.find(key);
        if (found == members.end())
            throw std::runtime_error("json: missing key \"" + key + "\"");
        return found->second;
    }

    bool has(const std::string& key) const {
        return kind == Kind::object && members.count(key) != 0;
    }

    double as_number() const {
        if (kind != Kind::number)
            throw std::runtime_error("json: number expected");
        return number;
    }

    std::vector<double> as_numbers() const {
        if (kind != Kind::array)
            throw std::runtime_error("json: array expected");
        std::vector<double> values;
        for (const Value& item : items)
            values.push_back(item.as_number());
        return values;
    }
};

class Parser {
public:
    explicit Parser(const std::string& source) : source_(source) {}

    Value parse() {
        Value value = parse_value();
        skip_space();
        if (position_ != source_.size())
            fail("trailing characters");
        return value;
    }

private:
    const std::string& source_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("json: " + what + " at offset " + std::to_string(position_));
    }

    void skip_space() {
        while (position_ < source_.size() && std::isspace(static_cast<unsigned char>(source_[position_])))
            position_++;
    }

    char peek() {
        skip_space();
        if (position_ >= source_.size())
            fail("unexpected end");
        return source_[position_];
    }

    void expect(char wanted) {
        if (peek() != wanted)
            fail(std::string("expected '") + wanted + "'");
        position_++;
    }

    bool take_word(const char* word) {
        size_t length = std::char_traits<char>::length(word);
        if (source_.compare(position_, length, word) == 0) {
            position_ += length;
            return true;
        }
        return false;
    }

    Value parse_value() {
        char first = peek();
        Value value;
        if (first == '{') {
            value.kind = Value::Kind::object;
            position_++;
            if (peek() == '}') {
                position_++;
                return value;
            }
            while (true) {
                std::string key = parse_string();
                expect(':');
                value.members[key] = parse_value();
                if (peek() == ',') {
                    position_++;
                    continue;
                }
                expect('}');
                return value;
            }
        }
        if (first == '[') {
            value.kind = Value::Kind::array;
            position_++;
            if (peek() == ']') {
                position_++;
                return value;
            }
            while (true) {
                value.items.push_back(parse_value());
                if (peek() == ',') {
                    position_++;
                    continue;
                }
                expect(']');
                return value;
            }
        }
        if (first == '"') {
            value.kind = Value::Kind::string;
            value.text = parse_string();
            return value;
        }
        if (take_word("null"))
            return value;
        if (take_word("true")) {
            value.kind = Value::Kind::boolean;
            value.flag = true;
            return value;
        }
        if (take_word("false")) {
            value.kind = Value::Kind::boolean;
            return value;
        }

        // Number
        const char* start = source_.c_str() + position_;
        char* end = nullptr;
        value.number = std::strtod(start, &end);
        if (end == start)
            fail("value expected");
        position_ += static_cast<size_t>(end - start);
        value.kind = Value::Kind::number;
        return value;
    }

    std::string parse_string() {
        expect('"');
        std::string text;
        while (position_ < source_.size() && source_[position_] != '"') {
            char next = source_[position_++];
            if (next == '\\') {
                if (position_ >= source_.size())
                    fail("unfinished escape");
                char escaped = source_[position_++];
                switch (escaped) {
                case 'n': text += '\n'; break;
                case 't': text += '\t'; break;
                case 'u': fail("\\u escapes are not supported");
                default: text += escaped;
                }
            } else {
                text += next;
            }
        }
        if (position_ >= source_.size())
            fail("unfinished string");
        position_++;
        return text;
    }
};

inline Value parse(const std::string& source) {
    return Parser(source).parse();
}

}  // namespace json
