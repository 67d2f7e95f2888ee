use anyhow::{bail, ensure, Result};

#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Group {
    pub(crate) kind: String,
    pub(crate) args: Vec<String>,
    pub(crate) attributes: Vec<Attribute>,
    pub(crate) groups: Vec<Group>,
    pub(crate) line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Attribute {
    pub(crate) name: String,
    pub(crate) values: Vec<String>,
    pub(crate) line: usize,
}

impl Group {
    pub(crate) fn name(&self) -> &str {
        self.args.first().map(String::as_str).unwrap_or("")
    }

    pub(crate) fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes
            .iter()
            .find(|attribute| attribute.name == name)
    }

    pub(crate) fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

impl Attribute {
    pub(crate) fn text(&self) -> &str {
        self.values.first().map(String::as_str).unwrap_or("")
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
}

#[derive(Clone, Debug)]
struct Lexeme {
    token: Token,
    line: usize,
    starts_line: bool,
}

pub(crate) fn parse(text: &str) -> Result<Group> {
    let lexemes = lex(text)?;
    ensure!(!lexemes.is_empty(), "the file holds no library group");
    let mut parser = Parser {
        lexemes: &lexemes,
        position: 0,
    };

    let root = match parser.statement()? {
        Statement::Group(group) if group.kind == "library" => group,
        _ => bail!("the file does not open with a library group"),
    };
    if let Some(lexeme) = parser.peek() {
        if lexeme.token == Token::BraceClose {
            bail!("line {}: unbalanced brace", lexeme.line);
        }
        bail!("line {}: text after the library group", lexeme.line);
    }
    Ok(root)
}

fn lex(text: &str) -> Result<Vec<Lexeme>> {
    let mut lexer = Lexer {
        chars: text.chars().collect(),
        position: 0,
        line: 1,
        starts_line: true,
    };
    let mut lexemes = Vec::new();
    while lexer.position < lexer.chars.len() {
        let line = lexer.line;
        if let Some(token) = lexer.token()? {
            lexemes.push(Lexeme {
                token,
                line,
                starts_line: lexer.starts_line,
            });
            lexer.starts_line = false;
        }
    }
    Ok(lexemes)
}

struct Lexer {
    chars: Vec<char>,
    position: usize,
    line: usize,
    starts_line: bool,
}

impl Lexer {
    // None for blanks and comments
    fn token(&mut self) -> Result<Option<Token>> {
        let c = self.chars[self.position];
        if let Some(token) = punctuation(c) {
            self.position += 1;
            return Ok(Some(token));
        }

        if c == '\n' {
            self.line += 1;
            self.starts_line = true;
            self.position += 1;
        } else if c.is_whitespace() {
            self.position += 1;
        } else if let Some(next) = continuation_end(&self.chars, self.position) {
            self.line += 1;
            self.position = next;
        } else if c == '/' && self.chars.get(self.position + 1) == Some(&'*') {
            self.comment()?;
        } else if c == '"' {
            return self.quoted().map(Some);
        } else {
            return Ok(Some(self.word()));
        }
        Ok(None)
    }

    fn comment(&mut self) -> Result<()> {
        let opened = self.line;
        let mut j = self.position + 2;
        loop {
            match self.chars.get(j) {
                None => bail!("line {opened}: comment is never closed"),
                Some('*') if self.chars.get(j + 1) == Some(&'/') => break,
                Some('\n') => {
                    self.line += 1;
                    self.starts_line = true;
                }
                Some(_) => {}
            }
            j += 1;
        }
        self.position = j + 2;
        Ok(())
    }

    // A line break inside quotes does not start a new statement, unlike one in a comment.
    fn quoted(&mut self) -> Result<Token> {
        let opened = self.line;
        let mut quoted = String::new();
        let mut j = self.position + 1;
        loop {
            match self.chars.get(j) {
                None => bail!("line {opened}: quoted string is never closed"),
                Some('"') => break,
                Some('\\') => {
                    if let Some(next) = continuation_end(&self.chars, j) {
                        self.line += 1;
                        j = next;
                        continue;
                    }
                    if self.chars.get(j + 1) == Some(&'"') {
                        quoted.push('"');
                        j += 1;
                    } else {
                        quoted.push('\\');
                    }
                }
                Some('\n') => {
                    self.line += 1;
                    quoted.push('\n');
                }
                Some(&other) => quoted.push(other),
            }
            j += 1;
        }
        self.position = j + 1;
        Ok(Token::Quoted(quoted))
    }

    fn word(&mut self) -> Token {
        let start = self.position;
        while self.position < self.chars.len() && !ends_word(&self.chars, self.position) {
            self.position += 1;
        }
        Token::Word(self.chars[start..self.position].iter().collect())
    }
}

fn punctuation(c: char) -> Option<Token> {
    match c {
        '(' => Some(Token::Open),
        ')' => Some(Token::Close),
        '{' => Some(Token::BraceOpen),
        '}' => Some(Token::BraceClose),
        ':' => Some(Token::Colon),
        ';' => Some(Token::Semicolon),
        ',' => Some(Token::Comma),
        _ => None,
    }
}

fn continuation_end(chars: &[char], i: usize) -> Option<usize> {
    if chars.get(i) != Some(&'\\') {
        return None;
    }
    let mut j = i + 1;
    while matches!(chars.get(j), Some(' ' | '\t' | '\r')) {
        j += 1;
    }
    (chars.get(j) == Some(&'\n')).then_some(j + 1)
}

fn ends_word(chars: &[char], i: usize) -> bool {
    let c = chars[i];
    c.is_whitespace()
        || "(){}:;,\"".contains(c)
        || (c == '/' && chars.get(i + 1) == Some(&'*'))
        || continuation_end(chars, i).is_some()
}

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

struct Parser<'a> {
    lexemes: &'a [Lexeme],
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Lexeme> {
        self.lexemes.get(self.position)
    }

    fn next(&mut self) -> Option<&Lexeme> {
        let lexeme = self.lexemes.get(self.position);
        self.position += 1;
        lexeme
    }

    fn last_line(&self) -> usize {
        self.lexemes.last().map(|lexeme| lexeme.line).unwrap_or(1)
    }

    fn statement(&mut self) -> Result<Statement> {
        let last_line = self.last_line();
        let (name, line) = match self.next() {
            Some(Lexeme {
                token: Token::Word(name),
                line,
                ..
            }) => (name.clone(), *line),
            Some(lexeme) => bail!(
                "line {}: expected a name, found {:?}",
                lexeme.line,
                lexeme.token
            ),
            None => bail!("line {last_line}: the file ends where a statement should be"),
        };

        match self.next().map(|lexeme| lexeme.token.clone()) {
            Some(Token::Colon) => self.simple_attribute(name, line).map(Statement::Attribute),
            Some(Token::Open) => {
                let args = self.arguments(line)?;
                match self.peek().map(|lexeme| &lexeme.token) {
                    Some(Token::BraceOpen) => {
                        self.position += 1;
                        self.group_body(name, args, line).map(Statement::Group)
                    }
                    Some(Token::Semicolon) => {
                        self.position += 1;
                        Ok(Statement::Attribute(Attribute {
                            name,
                            values: args,
                            line,
                        }))
                    }
                    _ => Ok(Statement::Attribute(Attribute {
                        name,
                        values: args,
                        line,
                    })),
                }
            }
            _ => bail!("line {line}: expected ':' or '(' after {name}"),
        }
    }

    fn simple_attribute(&mut self, name: String, line: usize) -> Result<Attribute> {
        let mut words = Vec::new();
        while let Some(lexeme) = self.peek() {
            match &lexeme.token {
                Token::Word(word) | Token::Quoted(word)
                    if words.is_empty() || !lexeme.starts_line =>
                {
                    words.push(word.clone());
                    self.position += 1;
                }
                Token::Semicolon => {
                    self.position += 1;
                    break;
                }
                _ => break,
            }
        }
        ensure!(!words.is_empty(), "line {line}: {name} has no value");
        Ok(Attribute {
            name,
            values: vec![words.join(" ")],
            line,
        })
    }

    fn arguments(&mut self, line: usize) -> Result<Vec<String>> {
        let mut args = Vec::new();
        let mut pieces: Vec<String> = Vec::new();
        loop {
            match self.next().map(|lexeme| lexeme.token.clone()) {
                Some(Token::Word(piece) | Token::Quoted(piece)) => pieces.push(piece),
                Some(Token::Comma) => args.push(std::mem::take(&mut pieces).join(" ")),
                Some(Token::Close) => {
                    if !pieces.is_empty() || !args.is_empty() {
                        args.push(pieces.join(" "));
                    }
                    return Ok(args);
                }
                _ => bail!("line {line}: parenthesis is never closed"),
            }
        }
    }

    fn group_body(&mut self, kind: String, args: Vec<String>, line: usize) -> Result<Group> {
        let mut group = Group {
            kind,
            args,
            attributes: Vec::new(),
            groups: Vec::new(),
            line,
        };
        loop {
            match self.peek().map(|lexeme| &lexeme.token) {
                None => bail!(
                    "unbalanced brace: {} ({}) opened at line {line} is never closed",
                    group.kind,
                    group.args.join(", ")
                ),
                Some(Token::BraceClose) => {
                    self.position += 1;
                    return Ok(group);
                }
                Some(Token::Semicolon) => self.position += 1,
                Some(_) => match self.statement()? {
                    Statement::Attribute(attribute) => group.attributes.push(attribute),
                    Statement::Group(child) => group.groups.push(child),
                },
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn syntax_handles_continuations_comments_and_quotes() {
        let text = "library (x) {\n  /* a { comment } */\n  comment : \"two \\\n words\";\n  index_1 ( \\\n \"1, 2\", \\\n \"3\" );\n  define (a, b, c);\n  group (\"a b\") { value : 1 }\n}\n";
        let root = parse(text).unwrap();
        assert_eq!(root.name(), "x");
        assert_eq!(root.attribute("comment").unwrap().text(), "two  words");
        assert_eq!(root.attribute("index_1").unwrap().values, ["1, 2", "3"]);
        assert_eq!(root.attribute("define").unwrap().values, ["a", "b", "c"]);
        let group = root.groups("group").next().unwrap();
        assert_eq!(group.name(), "a b");
        assert_eq!(group.attribute("value").unwrap().text(), "1");
        assert_eq!(group.line, 9);
    }

    #[test]
    fn line_breaks_end_values_outside_quotes() {
        let text =
            "library (x) {\n  a : one\n  b : two;\n  c : \"x\ny\" z;\n  d : one /*\n*/ e : 2;\n}\n";
        let root = parse(text).unwrap();
        for (name, value) in [
            ("a", "one"),
            ("b", "two"),
            ("c", "x\ny z"),
            ("d", "one"),
            ("e", "2"),
        ] {
            assert_eq!(root.attribute(name).unwrap().text(), value, "{name}");
        }
    }

    #[test]
    fn open_comment_and_quote_name_their_line() {
        for (text, expected) in [
            (
                "library (x) {\n  a : 1;\n  /* open\n}\n",
                "line 3: comment is never closed",
            ),
            (
                "library (x) {\n  a : \"open;\n}\n",
                "line 2: quoted string is never closed",
            ),
        ] {
            let message = format!("{:#}", parse(text).unwrap_err());
            assert!(message.contains(expected), "{message}");
        }
    }
}
